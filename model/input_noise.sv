module input_noise (
  input  logic            clk,
  input  real             sigma,
  input  longint unsigned seed,
  output real             noise
);

  import model_math::*;

  longint unsigned count;
  real radius, angle, radius_now, angle_now;

  initial count = 0;

  // both box-muller outputs are used, on even and odd steps
  always_comb begin
    if (count[0]) begin
      radius_now = radius;
      angle_now = angle;
      noise = sigma * radius * $sin(angle);
    end else if (sigma == 0.0) begin
      radius_now = 0.0;
      angle_now = 0.0;
      noise = 0.0;
    end else begin
      radius_now = $sqrt(-2.0 * $ln(uniform(seed, count)));
      angle_now = TWO_PI * uniform(seed, count + 1);
      noise = sigma * radius_now * $cos(angle_now);
    end
  end

  always_ff @(posedge clk) begin
    count <= count + 1;
    radius <= radius_now;
    angle <= angle_now;
  end

endmodule
