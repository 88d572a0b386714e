module loop #(
  parameter int STEPS = 128,
  parameter int LANE = 0
) (
  input  logic clk,
  input  real  noise_radius,
  input  real  noise_trig,
  input  real  offset_v,
  input  logic replay_bit,
  output real  x1,
  output real  x2,
  output real  vs1,
  output real  vs2,
  output logic bit_now
);

  import model_math::*;

  import "DPI-C" function real setting(input int lane, input string name);

  localparam real PERIOD = 1.0 / 6.4e6;
  localparam real STEP = PERIOD / STEPS;
  localparam real BAND_LOW = 20.0;
  localparam real BAND_HIGH = 50e3;

  // Every edge of clk, rising or falling, is one step, so the harness evaluates the
  // model once a step.

  // x1 and x2 are read n minus p. The integrating capacitors cross over, so
  // against that reading each integrator inverts like its single-ended form,
  // and the r2 path and the comparator see the p minus n voltages -x1 and -x2.

  real ota1_gbw_hz, ota2_gbw_hz, ota1_dc_gain, ota2_dc_gain, ota1_rout_ohm, ota2_rout_ohm;
  real r1_ohm, rdac1_ohm, r2_ohm, rdac2_ohm, rh_ohm, c1_f, c2_f, csum1_f, csum2_f;
  real vdac1_one_v, vdac1_zero_v, vdac2_one_v, vdac2_zero_v, vh_one_v, vh_zero_v;
  real td_s, hrz_start_s, hrz_width_s, dac_edge_s, dac_skew_s, comp_delay_s, comp_noise_v, noise_in_vrms;
  real dc_v, amplitude_v, tone_hz, tone_phase;
  longint unsigned comparator_seed;
  logic replay;

  real x1_next, x2_next;
  real vin, dac1_current, dac2_current, hrz_current, noise;
  real edge_time, rise, sigma;
  real tone_cos, tone_sin, turn_cos, turn_sin;
  int index;
  logic decision, sample, bit_before;

  // parameters are fixed for the run, so nothing below sees a top-level input
  // and each clock edge evaluates the loop once
  initial begin
    ota1_gbw_hz = setting(LANE, "ota1_gbw_hz");
    ota2_gbw_hz = setting(LANE, "ota2_gbw_hz");
    ota1_dc_gain = setting(LANE, "ota1_dc_gain");
    ota2_dc_gain = setting(LANE, "ota2_dc_gain");
    ota1_rout_ohm = setting(LANE, "ota1_rout_ohm");
    ota2_rout_ohm = setting(LANE, "ota2_rout_ohm");
    r1_ohm = setting(LANE, "r1_ohm");
    rdac1_ohm = setting(LANE, "rdac1_ohm");
    r2_ohm = setting(LANE, "r2_ohm");
    rdac2_ohm = setting(LANE, "rdac2_ohm");
    rh_ohm = setting(LANE, "rh_ohm");
    c1_f = setting(LANE, "c1_f");
    c2_f = setting(LANE, "c2_f");
    csum1_f = setting(LANE, "csum1_f");
    csum2_f = setting(LANE, "csum2_f");
    vdac1_one_v = setting(LANE, "vdac1_one_v");
    vdac1_zero_v = setting(LANE, "vdac1_zero_v");
    vdac2_one_v = setting(LANE, "vdac2_one_v");
    vdac2_zero_v = setting(LANE, "vdac2_zero_v");
    vh_one_v = setting(LANE, "vh_one_v");
    vh_zero_v = setting(LANE, "vh_zero_v");
    td_s = setting(LANE, "td_s");
    hrz_start_s = setting(LANE, "hrz_start_s");
    hrz_width_s = setting(LANE, "hrz_width_s");
    dac_edge_s = setting(LANE, "dac_edge_s");
    dac_skew_s = setting(LANE, "dac_skew_s");
    comp_delay_s = setting(LANE, "comp_delay_s");
    comp_noise_v = setting(LANE, "comp_noise_v");
    noise_in_vrms = setting(LANE, "noise_in_vrms");

    dc_v = setting(LANE, "dc_v");
    amplitude_v = setting(LANE, "amplitude_v");
    tone_hz = setting(LANE, "tone_hz");
    tone_phase = setting(LANE, "tone_phase");
    comparator_seed = longint'(setting(LANE, "comparator_seed"));
    replay = setting(LANE, "replay") != 0.0;

    // a replay starts on its own first bit, a closed loop on 0
    bit_now = replay && setting(LANE, "first_bit") != 0.0;
    bit_before = bit_now;
    index = 0;
    turn_cos = $cos(TWO_PI * tone_hz * STEP);
    turn_sin = $sin(TWO_PI * tone_hz * STEP);
    tone_cos = $cos(TWO_PI * tone_hz * 0.5 * STEP + tone_phase);
    tone_sin = $sin(TWO_PI * tone_hz * 0.5 * STEP + tone_phase);
    vin = dc_v + amplitude_v * tone_sin;
  end

  // a slow comparator holds the retimed bit back past td
  assign edge_time = td_s > comp_delay_s ? td_s : comp_delay_s;
  assign rise = dac_edge_s / 0.8;
  assign sigma = noise_in_vrms * $sqrt(0.5 / STEP / (BAND_HIGH - BAND_LOW));

  // comparator and retiming flip-flop
  assign sample = index == STEPS - 1;

  comparator comparator (
    .clk(clk), .sample(sample), .x2(-x2_next), .noise_rms(comp_noise_v), .seed(comparator_seed),
    .decision(decision)
  );

  always_ff @(edge clk) begin
    index <= sample ? 0 : index + 1;
    if (sample) begin
      bit_before <= bit_now;
      bit_now <= replay ? replay_bit : decision;
    end
  end

  // dacs
  nrz_dac #(.STEPS(STEPS)) dac1_path (
    .step(STEP), .index(index[$clog2(STEPS)-1:0]), .edge_time(edge_time), .skew(dac_skew_s), .rise(rise),
    .level_one(vdac1_one_v), .level_zero(vdac1_zero_v), .resistance(rdac1_ohm), .bit_now(bit_now),
    .bit_before(bit_before), .current(dac1_current)
  );

  nrz_dac #(.STEPS(STEPS)) dac2_path (
    .step(STEP), .index(index[$clog2(STEPS)-1:0]), .edge_time(edge_time), .skew(dac_skew_s), .rise(rise),
    .level_one(vdac2_one_v), .level_zero(vdac2_zero_v), .resistance(rdac2_ohm), .bit_now(bit_now),
    .bit_before(bit_before), .current(dac2_current)
  );

  hrz_dac #(.STEPS(STEPS)) hrz_path (
    .step(STEP), .period(PERIOD), .index(index[$clog2(STEPS)-1:0]), .start(hrz_start_s), .width(hrz_width_s),
    .rise(rise),
    .level_one(vh_one_v), .level_zero(vh_zero_v), .resistance(rh_ohm), .bit_now(bit_now),
    .bit_before(bit_before), .current(hrz_current)
  );

  // input at the middle of each step, the tone turned by one step an edge
  always_ff @(edge clk) begin
    tone_cos <= tone_cos * turn_cos - tone_sin * turn_sin;
    tone_sin <= tone_sin * turn_cos + tone_cos * turn_sin;
    vin <= dc_v + offset_v + amplitude_v * (tone_sin * turn_cos + tone_cos * turn_sin);
  end

  assign noise = sigma * noise_radius * noise_trig;

  // integrators
  // in a replay the second summing node is held at 0
  integrator #(.LANE(LANE), .CURVE(1)) integrator1 (
    .clk(clk), .step(STEP),
    .gbw_hz(ota1_gbw_hz), .dc_gain(ota1_dc_gain), .rout(ota1_rout_ohm), .c(c1_f), .csum(csum1_f),
    .source_current((vin + noise) / r1_ohm + dac1_current),
    .path_conductance(1.0 / r1_ohm + 1.0 / rdac1_ohm),
    .load_conductance(1.0 / r2_ohm), .load_voltage(replay ? 0.0 : -vs2),
    .vs(vs1), .x(x1), .x_next(x1_next)
  );

  integrator #(.LANE(LANE), .CURVE(2)) integrator2 (
    .clk(clk), .step(STEP),
    .gbw_hz(ota2_gbw_hz), .dc_gain(ota2_dc_gain), .rout(ota2_rout_ohm), .c(c2_f), .csum(csum2_f),
    .source_current(-x1_next / r2_ohm + dac2_current + hrz_current),
    .path_conductance(1.0 / r2_ohm + 1.0 / rdac2_ohm + 1.0 / rh_ohm),
    .load_conductance(0.0), .load_voltage(0.0),
    .vs(vs2), .x(x2), .x_next(x2_next)
  );

endmodule
