module integrator #(
  parameter int CURVE = 1,
  parameter int CURVE_POINTS = 1024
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

  import "DPI-C" function int curve_length(input int curve);
  import "DPI-C" function real curve_point(input int curve, input int index, input int column);

  real curve_vs [CURVE_POINTS];
  real curve_f [CURVE_POINTS];
  int curve_count;
  int segment, segment_now;
  real vo, vo_next, vs_next;
  real f, slope;
  real wu, a, b, leak, cap_voltage;
  real p, m, d, e, k;

  // the harness holds the curve, which never changes during a run
  initial begin
    curve_count = curve_length(CURVE);
    for (int point = 0; point < curve_count; point++) begin
      curve_vs[point] = curve_point(CURVE, point, 0);
      curve_f[point] = curve_point(CURVE, point, 1);
    end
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
    while (segment_now < curve_count - 2 && vs >= curve_vs[segment_now + 1])
      segment_now = segment_now + 1;
    slope = (curve_f[segment_now + 1] - curve_f[segment_now]) / (curve_vs[segment_now + 1] - curve_vs[segment_now]);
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
    d = 1.0 / (1.0 + rout * load_conductance + rout * a);
  end

  always_comb begin
    cap_voltage = vs - x;

    // vo_next = p - m vs_next
    p = (vo - step * wu * (f - slope * vs)) * leak;
    m = step * wu * slope * leak;

    // x_next = e + k vs_next
    e = (p + rout * load_conductance * load_voltage - rout * a * cap_voltage) * d;
    k = (rout * a - m) * d;

    vs_next = (source_current + a * cap_voltage + b * vs + a * e) / (path_conductance + a + b - a * k);
    x_next = e + k * vs_next;
    vo_next = p - m * vs_next;
  end

  always_ff @(posedge clk) begin
    vs <= vs_next;
    x <= x_next;
    vo <= vo_next;
    segment <= segment_now;
  end

endmodule
