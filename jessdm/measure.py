import numpy as np


class DataError(ValueError):
    pass


def read_table(path, required=()):
    """Columns of an ngspice wrdata file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            lines = [line for line in handle if line.strip()]
    except FileNotFoundError:
        raise DataError(f"{path}: no such file; did the simulation run?") from None
    if len(lines) < 3:
        raise DataError(f"{path}: {len(lines)} lines, too short to hold a header and data")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise DataError(f"{path}:{number}: not a number in '{line.strip()[:60]}'") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: holds nan or inf")
    table = {name: data[:, index] for index, name in enumerate(names)}
    missing = [name for name in required if name not in table]
    if missing:
        raise DataError(f"{path}: no column {', '.join(missing)} (has {', '.join(names)})")
    return table


def crossings(time, signal, level, rising=True):
    """Interpolated times where signal crosses level in one direction."""
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    t0, t1 = time[index], time[index + 1]
    s0, s1 = signal[index], signal[index + 1]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def integrate(time, signal, start, stop):
    """Integral of a piecewise-linear signal from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise DataError(f"window {start:.4g} to {stop:.4g} s lies outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    s = np.concatenate(([np.interp(start, time, signal)], signal[inside], [np.interp(stop, time, signal)]))
    return float(np.sum(0.5 * (s[1:] + s[:-1]) * np.diff(t)))


def clock_edges(time, clock, cycles, settle):
    """Rising edges of the clock; the first settle are dropped and cycles are kept."""
    level = 0.5 * (np.max(clock) + np.min(clock))
    edges = crossings(time, clock, level)
    if len(edges) < settle + cycles:
        raise DataError(f"record holds {len(edges)} clock cycles, {settle + cycles} needed")
    return edges[settle:settle + cycles]


def bits(time, dout, edges, period):
    """Retimed bit of each cycle, read half a period after its clock edge."""
    level = 0.5 * (np.max(dout) + np.min(dout))
    samples = np.interp(edges + 0.5 * period, time, dout)
    if edges[-1] + 0.5 * period > time[-1]:
        raise DataError("record ends before the last bit can be read")
    return (samples > level).astype(int)


def density_error(bitstream, vin_fs):
    """|density of ones - (1 + vin/FS)/2|."""
    if len(bitstream) == 0:
        raise DataError("no bits")
    return abs(float(np.mean(bitstream)) - 0.5 * (1 + vin_fs))


def peak(time, signal, start, stop):
    window = (time >= start) & (time <= stop)
    if not np.any(window):
        raise DataError("empty window")
    return float(np.max(np.abs(signal[window])))


def loop_delay(time, clock, drive, edges, period):
    """Median delay from a clock rising edge to a DAC drive transition within the same period."""
    level = 0.5 * (np.max(drive) + np.min(drive))
    transitions = np.sort(np.concatenate((crossings(time, drive, level, True),
                                          crossings(time, drive, level, False))))
    delays = []
    for edge in edges:
        later = transitions[(transitions > edge) & (transitions < edge + period)]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise DataError("the DAC drive never switches")
    return float(np.median(delays))


def hrz_error(time, nrz_current, hrz_current, edges, bitstream, period, td, expected_ratio, least=4):
    """Worst relative error of the HRZ to NRZ charge ratio over both bit values.

    For each cycle the NRZ charge is taken over its own period (from td after
    the clock edge) and the HRZ charge over a whole period starting Ts/4
    after the edge, which holds the cycle's HRZ pulse and the zero state
    around it.  The NRZ charge must have the sign of negative feedback
    (negative for a one).
    """
    worst = 0.0
    for value in (0, 1):
        chosen = [index for index, bit in enumerate(bitstream) if bit == value]
        if len(chosen) < least:
            raise DataError(f"only {len(chosen)} cycles with bit {value}, {least} needed")
        nrz = sum(integrate(time, nrz_current, edges[i] + td, edges[i] + td + period) for i in chosen)
        hrz = sum(integrate(time, hrz_current, edges[i] + 0.25 * period, edges[i] + 1.25 * period) for i in chosen)
        if (nrz < 0) != (value == 1):
            return 200.0
        worst = max(worst, abs(hrz / nrz / expected_ratio - 1))
    return 100 * worst


def charge_delays(time, clk, d, current, period, settle=25e-9, least=2):
    """Charge-equivalent DAC edge delays after a clock edge, for a 0 to 1 and a 1 to 0 bit change.

    Each edge is read as the time at which an ideal step between the
    settled currents before and after it would move the same charge.
    The bit of a cycle is d half a period after its clock edge.
    """
    edges = crossings(time, clk, 0.5 * (np.max(clk) + np.min(clk)))
    edges = edges[(edges - 5e-9 >= time[0]) & (edges + period <= time[-1])]
    half = 0.5 * (np.max(d) + np.min(d))
    bits = np.interp(edges + 0.5 * period, time, d) > half
    delays = {True: [], False: []}
    for index in range(1, len(edges)):
        if bits[index] == bits[index - 1]:
            continue
        edge = edges[index]
        before = integrate(time, current, edge - 5e-9, edge) / 5e-9
        after = integrate(time, current, edge + settle, edge + settle + 5e-9) / 5e-9
        if abs(after - before) < 1e-3 * max(abs(after), abs(before), 1e-12):
            raise DataError(f"the dac current does not change at the edge at {edge:.4g} s")
        moved = integrate(time, current, edge, edge + settle) - after * settle
        delays[bool(bits[index])].append(moved / (before - after))
    if len(delays[True]) < least or len(delays[False]) < least:
        raise DataError(f"{len(delays[True])} rising and {len(delays[False])} falling bit changes, "
                                f"{least} of each needed")
    return float(np.mean(delays[True])), float(np.mean(delays[False]))


def band_noise(frequency, density, low, high):
    """rms of a noise density (V/rtHz) integrated from low to high, trapezoidal in power."""
    if low < frequency[0] or high > frequency[-1]:
        raise DataError(f"band {low:g} to {high:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    if np.any(np.diff(frequency) <= 0):
        raise DataError("frequencies must rise")
    grid = np.geomspace(low, high, 4000)
    power = np.exp(np.interp(np.log(grid), np.log(frequency), np.log(np.maximum(density, 1e-30) ** 2)))
    return float(np.sqrt(np.sum(0.5 * (power[1:] + power[:-1]) * np.diff(grid))))


def value_at(frequency, values, point):
    if point < frequency[0] or point > frequency[-1]:
        raise DataError(f"{point:g} Hz lies outside the sweep")
    return float(np.exp(np.interp(np.log(point), np.log(frequency), np.log(values))))


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
