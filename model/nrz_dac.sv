module nrz_dac (
  input  real  step,
  input  int   index,
  input  real  edge_time,
  input  real  rise,
  input  real  level_one,
  input  real  level_zero,
  input  logic bit_now,
  input  logic bit_before,
  output real  level
);

  import model_math::*;

  real old_level, new_level;

  // mean over the step, so an edge between grid points moves exactly its charge
  always_comb begin
    old_level = bit_before ? level_one : level_zero;
    new_level = bit_now ? level_one : level_zero;
    level = old_level + (new_level - old_level) * edge_share(index * step, step, edge_time, rise);
  end

endmodule
