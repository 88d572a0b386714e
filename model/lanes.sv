module lanes #(
  parameter int STEPS = 128,
  parameter int LANES = 8
) (
  input  logic             clk,
  input  real              offset_v [LANES],
  input  logic [LANES-1:0] replay_bit,
  output real              x1 [LANES],
  output real              x2 [LANES],
  output real              vs1 [LANES],
  output real              vs2 [LANES],
  output logic [LANES-1:0] bit_now
);

  real noise_radius, noise_trig;

  // Each evaluation of the model has a fixed cost, so several runs go side by side, one
  // loop a lane. The harness gives every noisy run of a group the input seed of lane 0,
  // so that one noise source serves all lanes.
  input_noise #(.LANE(0)) input_noise (.clk(clk), .radius(noise_radius), .trig(noise_trig));

  for (genvar lane = 0; lane < LANES; lane++) begin : run
    loop #(.STEPS(STEPS), .LANE(lane)) loop (
      .clk(clk), .noise_radius(noise_radius), .noise_trig(noise_trig), .offset_v(offset_v[lane]),
      .replay_bit(replay_bit[lane]), .x1(x1[lane]), .x2(x2[lane]), .vs1(vs1[lane]), .vs2(vs2[lane]),
      .bit_now(bit_now[lane])
    );
  end

endmodule
