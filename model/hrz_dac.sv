module hrz_dac (
  input  real  step,
  input  real  period,
  input  int   index,
  input  real  start,
  input  real  width,
  input  real  rise,
  input  real  level_one,
  input  real  level_zero,
  input  logic bit_now,
  input  logic bit_before,
  output real  level
);

  import model_math::*;

  function automatic real pulse_share(real offset);
    real from = index * step;
    return edge_share(from, step, start + offset, rise) - edge_share(from, step, start + width + offset, rise);
  endfunction

  // the pulse of the previous bit ends a few ns into this period
  always_comb
    level = (bit_now ? level_one : level_zero) * pulse_share(0.0)
          + (bit_before ? level_one : level_zero) * pulse_share(-period);

endmodule
