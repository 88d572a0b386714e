import numpy as np

from jessdm import coefficients, post

PERIOD = 1 / coefficients.FS
FIRST_EDGE = 10.25e-9
STEPS = 64


def first_order_bits(vin_fs, cycles):
    state, out = 0.0, []
    for _ in range(cycles):
        bit = 1 if state >= 0 else 0
        state += vin_fs - (2 * bit - 1)
        out.append(bit)
    return np.array(out)


def modulator_record(vin_fs, cycles=230, td=4e-9, hrz_gain=1.0, bit_sequence=None):
    """Waveforms shaped like the modulator deck's output, with known answers."""
    bits = first_order_bits(vin_fs, cycles) if bit_sequence is None else np.asarray(bit_sequence)
    time = FIRST_EDGE - PERIOD / 2 + np.arange(len(bits) * STEPS + 1) * PERIOD / STEPS
    phase = (time - FIRST_EDGE) / PERIOD
    cycle = np.floor(phase).astype(int)
    clk = np.where((phase - np.floor(phase)) < 0.5, 1.2, 0.0)

    # retimed bit: cycle k's decision from td after its edge
    delayed = np.floor((time - FIRST_EDGE - td) / PERIOD).astype(int)
    bit_now = np.where(delayed >= 0, bits[np.clip(delayed, 0, len(bits) - 1)], 0)
    fraction = (time - FIRST_EDGE - td) / PERIOD - delayed
    sign = 2 * bit_now - 1

    design = coefficients.DESIGN
    k = coefficients.derive(design["c"], design["td_ns"] * 1e-9 * coefficients.FS, design["scale1"], design["scale2"])
    e = coefficients.elements(k, design["c1"], design["c2"], design["scale1"], design["scale2"])
    vdac2 = -sign * 1.0
    vhrz = np.where((fraction >= 0.5) & (delayed >= 0), sign * 1.0 * hrz_gain, 0.0)

    x1 = 0.1 * np.sin(2 * np.pi * phase / 7)
    x2 = 0.05 * np.cos(2 * np.pi * phase / 5)
    return {
        "time": time,
        "clk": clk,
        "dout": 1.2 * bit_now,
        "x1": x1,
        "x2": x2,
        "vsum1": 0.02 * np.sin(2 * np.pi * phase),
        "vsum2": -0.03 * np.sin(2 * np.pi * phase),
        "drive": 1.2 * bit_now,
        "power": np.full_like(time, 100e-6),
        "vdac2": vdac2,
        "vhrz": vhrz,
        "iout1p": 8e-6 * np.sin(2 * np.pi * phase / 3),
        "iout1n": -10e-6 * np.sin(2 * np.pi * phase / 3),
        "iout2p": 4e-6 * np.sin(2 * np.pi * phase / 3),
        "iout2n": 3e-6 * np.sin(2 * np.pi * phase / 3),
        "ibias1": (18e-6 + 1e-6 * np.sin(2 * np.pi * phase / 3)) / post.OTA1_SINK_MIRROR,
        "isink2": np.full_like(time, 10e-6),
    }, bits


def write_table(path, table):
    names = list(table)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*(table[name] for name in names)):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
