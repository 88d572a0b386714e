module input_noise #(
  parameter int LANE = 0
) (
  input  logic clk,
  output real  radius,
  output real  trig
);

  import model_math::*;

  import "DPI-C" function real setting(input int lane, input string name);

  longint unsigned seed, count;
  logic quiet;
  real radius_held, sine_held, angle, sine;

  initial begin
    seed = longint'(setting(LANE, "input_seed"));
    quiet = setting(LANE, "noise_in_vrms") == 0.0;
    count = 0;
  end

  // unit draws of box-muller, the cosine on even steps and the sine of the same pair on odd steps
  always_comb begin
    angle = 0.0;
    sine = 0.0;
    if (count[0]) begin
      radius = radius_held;
      trig = sine_held;
    end else if (quiet) begin
      radius = 0.0;
      trig = 0.0;
    end else begin
      radius = $sqrt(-2.0 * $ln(uniform(seed, count)));
      angle = TWO_PI * uniform(seed, count + 1);
      sine = $sin(angle);
      trig = $cos(angle);
    end
  end

  always_ff @(edge clk) begin
    count <= count + 1;
    radius_held <= radius;
    sine_held <= sine;
  end

endmodule
