module nrz_dac (
  input  real  step,
  input  int   index,
  input  real  edge_time,
  input  real  skew,
  input  real  rise,
  input  real  level_one,
  input  real  level_zero,
  input  logic bit_now,
  input  logic bit_before,
  output real  level
);

  import model_math::*;

  real old_level, new_level, moment;

  // a change to 1 comes skew later than a change to 0, both centred on edge_time;
  // the mean over the step lets an edge between grid points move exactly its charge
  always_comb begin
    old_level = bit_before ? level_one : level_zero;
    new_level = bit_now ? level_one : level_zero;
    moment = edge_time + (bit_now ? 0.5 : -0.5) * skew;
    level = old_level + (new_level - old_level) * edge_share(index * step, step, moment, rise);
  end

endmodule
