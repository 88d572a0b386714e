module nrz_dac #(
  parameter int STEPS = 128
) (
  input  real  step,
  input  logic [$clog2(STEPS)-1:0] index,
  input  real  edge_time,
  input  real  skew,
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
  real old_level, new_level, share;

  // Current of the Thevenin level through the path resistance into the summing node.
  // A change to 1 comes skew later than a change to 0, both centred on edge_time, and the
  // mean over the step lets an edge between grid points move exactly its charge. The edges
  // keep their place in every period, so each step is tabulated once for each bit pair.
  always_comb
    for (int pair = 0; pair < 4; pair++)
      for (int slot = 0; slot < STEPS; slot++) begin
        old_level = pair[1] ? level_one : level_zero;
        new_level = pair[0] ? level_one : level_zero;
        share = edge_share(slot * step, step, edge_time + (pair[0] ? 0.5 : -0.5) * skew, rise);
        table_current[pair][slot] = (old_level + (new_level - old_level) * share) / resistance;
      end

  assign current = table_current[{bit_before, bit_now}][index];

endmodule
