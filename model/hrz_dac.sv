module hrz_dac #(
  parameter int STEPS = 128
) (
  input  real  step,
  input  real  period,
  input  logic [$clog2(STEPS)-1:0] index,
  input  real  start,
  input  real  width,
  input  real  rise,
  input  real  level_one,
  input  real  level_zero,
  input  real  resistance,
  input  logic bit_now,
  input  logic bit_before,
  output real  current
);

  import model_math::*;

  real table_current [4][STEPS];

  function automatic real pulse_share(int slot, real offset);
    real from = slot * step;
    return edge_share(from, step, start + offset, rise) - edge_share(from, step, start + width + offset, rise);
  endfunction

  // Current of the HRZ level through Rh, tabulated like the NRZ paths. The pulse of the
  // previous bit ends a few ns into this period.
  always_comb
    for (int pair = 0; pair < 4; pair++)
      for (int slot = 0; slot < STEPS; slot++)
        table_current[pair][slot] = ((pair[0] ? level_one : level_zero) * pulse_share(slot, 0.0)
                                     + (pair[1] ? level_one : level_zero) * pulse_share(slot, -period)) / resistance;

  assign current = table_current[{bit_before, bit_now}][index];

endmodule
