module integrator #(
  parameter int LANE = 0,
  parameter int CURVE = 1,
  parameter int CURVE_POINTS = 1000
) (
  input  logic clk,
  input  real  step,
  input  real  gbw_hz,
  input  real  dc_gain,
  input  real  rout,
  input  real  c,
  input  real  csum,
  input  real  source_current,
  input  real  path_conductance,
  input  real  load_conductance,
  input  real  load_voltage,
  output real  vs,
  output real  x,
  output real  x_next
);

  import model_math::*;

  import "DPI-C" function int curve_length(input int lane, input int curve);
  import "DPI-C" function real curve_point(input int lane, input int curve, input int index, input int column);

  // The curve arrays hold 1000 points, not 1024. With a power of two, every lane's arrays sit a
  // multiple of 4 kB apart, share the same cache sets and evict each other at every step.
  real curve_vs [CURVE_POINTS];
  real curve_f [CURVE_POINTS];
  real curve_slope [CURVE_POINTS];
  int curve_count;
  int unsigned last_segment, segment, segment_now;
  real vo, vo_next, vs_next;
  real f, slope;
  real wu, a, b, leak, rout_a, rout_load, total_conductance, cap_voltage;
  real p, m, d, e, k;

  // the harness holds the curve, which never changes during a run
  initial begin
    curve_count = curve_length(LANE, CURVE);
    for (int point = 0; point < curve_count; point++) begin
      curve_vs[point] = curve_point(LANE, CURVE, point, 0);
      curve_f[point] = curve_point(LANE, CURVE, point, 1);
    end
    for (int point = 0; point < curve_count - 1; point++)
      curve_slope[point] = (curve_f[point + 1] - curve_f[point]) / (curve_vs[point + 1] - curve_vs[point]);
    last_segment = curve_count - 2;
    segment = 0;
    vs = 0.0;
    x = 0.0;
    vo = 0.0;
  end

  // input curve, end segments extended, searched from the last segment
  always_comb begin
    segment_now = segment;
    while (segment_now > 0 && vs < curve_vs[segment_now])
      segment_now = segment_now - 1;
    while (segment_now < last_segment && vs >= curve_vs[segment_now + 1])
      segment_now = segment_now + 1;
    slope = curve_slope[segment_now];
    f = curve_f[segment_now] + slope * (vs - curve_vs[segment_now]);
  end

  // Backward Euler on the node equations, with the curve linearised at the
  // present vs. rout*csum is near a nanosecond, at or below the step, and
  // csum or rout may be zero, so an explicit step would ring or divide by zero.
  //   i_in = source_current - path_conductance*vs = i_c + csum dvs/dt
  //   i_c  = c d(vs - x)/dt
  //   dvo/dt = -wu f(vs) - (wu/dc_gain) vo
  //   x = vo + rout i_c - rout load_conductance (x - load_voltage)
  always_comb begin
    wu = TWO_PI * gbw_hz;
    a = c / step;
    b = csum / step;
    leak = 1.0 / (1.0 + step * wu / dc_gain);
    rout_a = rout * a;
    rout_load = rout * load_conductance;
    d = 1.0 / (1.0 + rout_load + rout_a);
    total_conductance = path_conductance + a + b;
  end

  always_comb begin
    cap_voltage = vs - x;

    // vo_next = p - m vs_next
    p = (vo - step * wu * (f - slope * vs)) * leak;
    m = step * wu * slope * leak;

    // x_next = e + k vs_next
    e = (p + rout_load * load_voltage - rout_a * cap_voltage) * d;
    k = (rout_a - m) * d;

    vs_next = (source_current + a * cap_voltage + b * vs + a * e) / (total_conductance - a * k);
    x_next = e + k * vs_next;
    vo_next = p - m * vs_next;
  end

  always_ff @(edge clk) begin
    vs <= vs_next;
    x <= x_next;
    vo <= vo_next;
    segment <= segment_now;
  end

endmodule
