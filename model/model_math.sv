package model_math;

  localparam real TWO_PI = 6.283185307179586;

  // area under a unit edge centred on t = 0 that rises linearly over rise,
  // from the far past up to t; a zero rise gives a hard step
  function automatic real ramp_area(real t, real rise);
    if (t <= -rise / 2)
      return 0.0;
    if (t >= rise / 2)
      return t;
    return (t + rise / 2) ** 2 / (2 * rise);
  endfunction

  // mean of the unit edge at edge_time over the step from start to start + step
  function automatic real edge_share(real start, real step, real edge_time, real rise);
    return (ramp_area(start + step - edge_time, rise) - ramp_area(start - edge_time, rise)) / step;
  endfunction

  // splitmix64 finaliser
  function automatic longint unsigned mix64(longint unsigned value);
    value = (value ^ (value >> 30)) * 64'hBF58476D1CE4E5B9;
    value = (value ^ (value >> 27)) * 64'h94D049BB133111EB;
    return value ^ (value >> 31);
  endfunction

  // open interval, so the logarithm below stays finite
  function automatic real uniform(longint unsigned seed, longint unsigned index);
    longint unsigned bits = mix64(seed + index * 64'h9E3779B97F4A7C15) >> 11;
    return (real'(bits) + 0.5) / 9007199254740992.0;
  endfunction

  // box-muller
  function automatic real gaussian(longint unsigned seed, longint unsigned index);
    real radius = $sqrt(-2.0 * $ln(uniform(seed, 2 * index)));
    return radius * $cos(TWO_PI * uniform(seed, 2 * index + 1));
  endfunction

endpackage
