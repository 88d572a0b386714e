import argparse
import os
import re
import sys
from pathlib import Path

from . import coefficients, measure

PERIOD = 1 / coefficients.FS
SETTLE_CYCLES = 32
COUNTED_CYCLES = 192
MODULATOR_COLUMNS = ("time", "clk", "dout", "x1", "x2", "vsum1", "vsum2", "drive",
                     "power", "vdac2", "vhrz", "iout1p", "iout1n", "iout2p", "iout2n",
                     "ibias1", "isink2")

# ota1 second-stage sink over its bias diode, 105 fingers to 3
OTA1_SINK_MIRROR = 35


def last_logged(text, log, pattern, what):
    """The last match of a pattern's group in a run log's text; a log without it fails."""
    found = re.findall(pattern, text, re.MULTILINE)
    if not found:
        raise measure.DataError(f"{log}: {what}")
    return found[-1]


# run times: the ngspice process's user plus system time, printed by jessdm/cputime.py,
# and ngspice's 'Total analysis time', which this build counts as elapsed time
SECONDS = {
    "cpu_s": (r"^ngspice_cpu_s = ([0-9.eE+-]+)",
              "no 'ngspice_cpu_s' line; the deck must run 'shell python3 $ROOT/jessdm/cputime.py'"),
    "analysis_s": (r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
                   "no 'Total analysis time' line; the deck must run 'rusage all'"),
}


# models the kit loads through OSDI, as ngspice's inventory names them
OSDI_MODELS = ("PSP103VA", "PSPNQS103VA", "r3_cmc", "mosvar")
COUNTS = {
    "timepoints": "Accepted timepoints",
    "rejected_timepoints": "Rejected timepoints",
    "iterations": "Transient iterations",
}


def run_statistics(log):
    """CPU time, elapsed analysis time, accepted and rejected time points, Newton iterations and OSDI
    devices of a transient run.

    The deck must run 'inventory', 'rusage all' and jessdm/cputime.py after its transient.
    """
    try:
        text = Path(log).read_text()
    except FileNotFoundError:
        raise measure.DataError(f"{log}: no such file") from None
    statistics = {name: float(last_logged(text, log, pattern, what)) for name, (pattern, what) in SECONDS.items()}
    for name, label in COUNTS.items():
        statistics[name] = int(last_logged(text, log, rf"^{label} = ([0-9]+)\s*$",
                                           f"no '{label}' line; the deck must run 'rusage all'"))

    inventory = text.rpartition("Circuit Inventory")
    if not inventory[1]:
        raise measure.DataError(f"{log}: no circuit inventory; the deck must run 'inventory'")
    devices = dict(re.findall(r"^(\S+): ([0-9]+)\s*$", inventory[2], re.MULTILINE))
    statistics["psp_devices"] = int(devices.get("PSP103VA", 0))
    statistics["osdi_devices"] = sum(int(devices.get(model, 0)) for model in OSDI_MODELS)
    if statistics["osdi_devices"] == 0:
        raise measure.DataError(f"{log}: the inventory lists no OSDI device")
    return statistics


def modulator_figures(folder, vin_fs):
    table = measure.read_table(folder / "modulator.txt", MODULATOR_COLUMNS)
    time = table["time"]

    edges = measure.clock_edges(time, table["clk"], COUNTED_CYCLES, SETTLE_CYCLES)
    start, stop = edges[0], edges[-1] + PERIOD
    bitstream = measure.bits(time, table["dout"], edges, PERIOD)
    td = measure.loop_delay(time, table["clk"], table["drive"], edges, PERIOD)

    k, e = coefficients.design()
    nrz = table["vdac2"] / e.rdac2
    hrz = table["vhrz"] / e.rh

    iout1 = max(measure.peak(time, table["iout1p"], start, stop), measure.peak(time, table["iout1n"], start, stop))
    iout2 = max(measure.peak(time, table["iout2p"], start, stop), measure.peak(time, table["iout2n"], start, stop))

    def mean(name):
        return measure.integrate(time, table[name], start, stop) / (stop - start)

    return {
        "density": float(bitstream.mean()),
        "density_error": measure.density_error(bitstream, vin_fs),
        "x1_peak_v": measure.peak(time, table["x1"], start, stop),
        "x2_peak_v": measure.peak(time, table["x2"], start, stop),
        "vsum1_peak_mv": 1e3 * measure.peak(time, table["vsum1"], start, stop),
        "vsum2_peak_mv": 1e3 * measure.peak(time, table["vsum2"], start, stop),
        "sink_ratio1": OTA1_SINK_MIRROR * mean("ibias1") / iout1,
        "sink_ratio2": mean("isink2") / iout2,
        "power_uw": 1e6 * mean("power"),
        "td_ns": 1e9 * td,
        "hrz_error_pct": measure.hrz_error(time, nrz, hrz, edges, bitstream, PERIOD, td, -0.5 * k.kh / k.k2),
    }


def noise_figures(folder):
    noise = measure.read_table(folder / "noise.txt", ("frequency", "inoise"))
    frequency, density = noise["frequency"], noise["inoise"]
    return {
        "noise_uvrms": 1e6 * measure.band_noise(frequency, density, 20, 50e3),
        "noise_low_uvrms": 1e6 * measure.band_noise(frequency, density, 20, 2e3),
        "noise_high_uvrms": 1e6 * measure.band_noise(frequency, density, 2e3, 50e3),
    }


def noise_gain_figures(folder):
    gain = measure.read_table(folder / "gain.txt", ("frequency", "signal", "amplifier"))
    return {"noise_gain_10k": measure.value_at(gain["frequency"], gain["amplifier"] / gain["signal"], 10e3)}


def timing_figures(folder):
    """DAC1 charge edges after the clock for a bit change to 1 and to 0, and the skew between them."""
    table = measure.read_table(folder / "timing.txt", ("time", "clk", "d", "idac1"))
    rising, falling = measure.charge_delays(table["time"], table["clk"], table["d"], table["idac1"], PERIOD)
    return {"dac1_rise_ns": 1e9 * rising, "dac1_fall_ns": 1e9 * falling, "dac1_skew_ps": 1e12 * (rising - falling)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.post",
                                     description="figures from a bench's own output files")
    parser.add_argument("bench", choices=("modulator", "noise", "block_noise", "timing"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."), help="run folder")
    parser.add_argument("--vin-fs", type=float, default=None, help="DC input in FS (default: $SIGNOFF_VIN_FS)")
    args = parser.parse_args(argv)
    folder = Path(args.dir)

    try:
        if args.bench == "modulator":
            vin_fs = args.vin_fs
            if vin_fs is None:
                if "SIGNOFF_VIN_FS" not in os.environ:
                    raise measure.DataError("no DC input given: set --vin-fs or SIGNOFF_VIN_FS")
                vin_fs = float(os.environ["SIGNOFF_VIN_FS"])
            figures = modulator_figures(folder, vin_fs)
            figures.update(run_statistics(folder / "run.log"))
        elif args.bench == "noise":
            figures = {**noise_figures(folder), **noise_gain_figures(folder)}
        elif args.bench == "timing":
            figures = timing_figures(folder)
        else:
            figures = noise_figures(folder)
    except measure.DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
