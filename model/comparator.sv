module comparator (
  input  logic            clk,
  input  logic            sample,
  input  real             x2,
  input  real             noise_rms,
  input  longint unsigned seed,
  output logic            decision
);

  import model_math::*;

  longint unsigned count;
  real noise;

  // the noise of the coming decision is drawn one period ahead
  initial begin
    count = 0;
    noise = noise_rms * gaussian(seed, 0);
  end

  assign decision = x2 + noise > 0.0;

  always_ff @(edge clk)
    if (sample) begin
      count <= count + 1;
      noise <= noise_rms * gaussian(seed, count + 1);
    end

endmodule
