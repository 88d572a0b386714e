"""Driver of the Verilator model of the loop (model/, built by make model)."""

import argparse
import math
import subprocess
import sys
import tempfile
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from . import coefficients, measure, spectrum

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ROOT / "model"
BINARY = ROOT / "build" / "model" / "jessdm_model"

FULL_SCALE = 1.0
PERIOD = 1 / coefficients.FS

CURVES = ("ota1_curve", "ota2_curve")
NUMBERS = (
    "ota1_gbw_hz", "ota2_gbw_hz", "ota1_dc_gain", "ota2_dc_gain", "ota1_rout_ohm", "ota2_rout_ohm",
    "r1_ohm", "rdac1_ohm", "r2_ohm", "rdac2_ohm", "rh_ohm", "c1_f", "c2_f", "csum1_f", "csum2_f",
    "vdac1_one_v", "vdac1_zero_v", "vdac2_one_v", "vdac2_zero_v", "vh_one_v", "vh_zero_v",
    "td_s", "hrz_start_s", "hrz_width_s", "dac_edge_s", "dac_skew_s", "comp_delay_s", "comp_noise_v",
    "noise_in_vrms",
)
POSITIVE = ("ota1_gbw_hz", "ota2_gbw_hz", "ota1_dc_gain", "ota2_dc_gain", "r1_ohm", "rdac1_ohm", "r2_ohm",
            "rdac2_ohm", "rh_ohm", "c1_f", "c2_f", "hrz_width_s")
NOT_NEGATIVE = ("ota1_rout_ohm", "ota2_rout_ohm", "csum1_f", "csum2_f", "td_s", "hrz_start_s", "dac_edge_s",
                "comp_delay_s", "comp_noise_v", "noise_in_vrms")

CURVE_ROWS = 41
CURVE_SPAN = 0.25
CURVE_POINTS = 1024
LINEAR = np.array([[-1.0, -1.0], [1.0, 1.0]])

SETTLE_CYCLES = 256
COUNTED_CYCLES = 2 ** 15
TONE_BIN = 75
SEED = 1
# the replay servo's two poles lie at 2 SERVO_CYCLES = 1000 Ts
SERVO_CYCLES = 500

# dense near the top, where the peak lies
SWEEP_DBFS = (-60, -45, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2, -1)
GBW_LOW, GBW_HIGH = 0.6, 1.4
IDEAL_DBFS = -6.0
IDEAL_REFERENCE_DB = 68.7


class ModelError(measure.DataError):
    pass


@dataclass(frozen=True)
class Parameters:
    values: dict
    curves: dict
    folder: Path = None


@dataclass(frozen=True)
class Result:
    bits: np.ndarray
    x1_peak_v: float
    x2_peak_v: float
    trace: dict = None


def read_curve(path):
    """Rows of vs and f(vs) of an input curve file, checked."""
    try:
        lines = Path(path).read_text().splitlines()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such curve file") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file") from None

    rows = []
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: {len(fields)} columns, 2 expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise ModelError(f"{path}:{number}: not a number in '{text[:60]}'") from None
        if not all(math.isfinite(value) for value in row):
            raise ModelError(f"{path}:{number}: not finite")
        rows.append(row)

    if len(rows) < CURVE_ROWS:
        raise ModelError(f"{path}: {len(rows)} rows, at least {CURVE_ROWS} needed")
    if len(rows) > CURVE_POINTS:
        raise ModelError(f"{path}: {len(rows)} rows, the model takes at most {CURVE_POINTS}")
    curve = np.array(rows)
    if np.any(np.diff(curve[:, 0]) <= 0):
        raise ModelError(f"{path}: the first column must increase strictly")
    if curve[0, 0] > -CURVE_SPAN or curve[-1, 0] < CURVE_SPAN:
        raise ModelError(f"{path}: vs spans {curve[0, 0]:g} to {curve[-1, 0]:g} V, "
                         f"at least {-CURVE_SPAN:g} to {CURVE_SPAN:g} needed")

    # the curve is normalised to the small-signal transconductance
    slope = np.diff(np.interp([-0.01, 0.01], curve[:, 0], curve[:, 1]))[0] / 0.02
    if not 0.8 <= slope <= 1.2:
        raise ModelError(f"{path}: slope {slope:.3g} near vs = 0, where 1 is expected")
    return curve


def read_params(path):
    """The parameter file and the curve files beside it."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise ModelError(f"{path}: no such parameter file") from None
    except UnicodeDecodeError:
        raise ModelError(f"{path}: not a text file") from None

    known = set(NUMBERS) | set(CURVES)
    entries = {}
    for number, line in enumerate(lines, start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        name, equals, value = (part.strip() for part in text.partition("="))
        if not equals or not name or not value or len(value.split()) != 1:
            raise ModelError(f"{path}:{number}: '{text[:60]}' is not 'name = value'")
        if name not in known:
            raise ModelError(f"{path}:{number}: unknown name '{name}'")
        if name in entries:
            raise ModelError(f"{path}:{number}: {name} given twice")
        entries[name] = (number, value)

    missing = [name for name in NUMBERS + CURVES if name not in entries]
    if missing:
        raise ModelError(f"{path}: missing {', '.join(missing)}")

    values = {}
    for name in NUMBERS:
        number, text = entries[name]
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{path}:{number}: {name} = '{text}' is not a number") from None
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        if name in POSITIVE and value <= 0 or name in NOT_NEGATIVE and value < 0:
            raise ModelError(f"{path}:{number}: {name} = {value:g} is out of range")
        values[name] = value

    curves = {name: read_curve(path.parent / entries[name][1]) for name in CURVES}
    return Parameters(values, curves, path.parent)


def ideal_params():
    """Design coefficients at td = 0 on an ideal loop apart from the OTA GBW and gain."""
    _, e = coefficients.design(td_ns=0.0)
    gbw = coefficients.DESIGN["c"] * coefficients.FS
    values = {
        "ota1_gbw_hz": gbw, "ota2_gbw_hz": gbw, "ota1_dc_gain": 1000.0, "ota2_dc_gain": 1000.0,
        "ota1_rout_ohm": 0.0, "ota2_rout_ohm": 0.0,
        "r1_ohm": e.r1, "rdac1_ohm": e.rdac1, "r2_ohm": e.r2, "rdac2_ohm": e.rdac2, "rh_ohm": e.rh,
        "c1_f": e.c1, "c2_f": e.c2, "csum1_f": 0.0, "csum2_f": 0.0,
        "vdac1_one_v": -FULL_SCALE, "vdac1_zero_v": FULL_SCALE, "vdac2_one_v": -FULL_SCALE,
        "vdac2_zero_v": FULL_SCALE, "vh_one_v": FULL_SCALE, "vh_zero_v": -FULL_SCALE,
        "td_s": 0.0, "hrz_start_s": PERIOD / 2, "hrz_width_s": PERIOD / 2, "dac_edge_s": 0.0, "dac_skew_s": 0.0,
        "comp_delay_s": 0.0, "comp_noise_v": 0.0, "noise_in_vrms": 0.0,
    }
    return Parameters(values, {name: LINEAR for name in CURVES})


def gbw_scaled(params, scale):
    values = dict(params.values)
    values["ota1_gbw_hz"] *= scale
    values["ota2_gbw_hz"] *= scale
    return replace(params, values=values)


def without_curves(params):
    return replace(params, curves={name: LINEAR for name in CURVES})


def changed(params, **values):
    return replace(params, values={**params.values, **values})


def build():
    """Builds the model when it is missing or older than its sources."""
    sources = list(SOURCES.glob("*.sv")) + list(SOURCES.glob("*.cpp"))
    if not sources:
        raise ModelError(f"{SOURCES}: no model sources")
    if BINARY.exists() and BINARY.stat().st_mtime >= max(source.stat().st_mtime for source in sources):
        return
    try:
        result = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
    except FileNotFoundError:
        raise ModelError("make is not installed") from None
    if result.returncode != 0 or not BINARY.exists():
        log = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError("make model failed:\n" + "\n".join(log[-20:]))


def simulate(params, cycles, *, amplitude_v=0.0, dc_v=0.0, tone_bin=TONE_BIN, tone_cycles=COUNTED_CYCLES,
             seed=SEED, window=None, replay=None, servo_cycles=0, trace=False):
    """One run of the model; peaks and the trace cover the cycles in window (start, stop)."""
    build()
    start, stop = window if window is not None else (0, cycles)
    settings = {
        "cycles": cycles, "tone_cycles": tone_cycles, "tone_bin": tone_bin, "amplitude_v": amplitude_v,
        "dc_v": dc_v, "input_seed": seed, "comparator_seed": seed + 1, "peak_start": start, "peak_stop": stop,
        "servo_cycles": servo_cycles,
    }
    lines = [f"{name} {float(value)!r}" for name, value in {**params.values, **settings}.items()]
    for name in CURVES:
        lines += [f"{name} {float(vs)!r} {float(f)!r}" for vs, f in params.curves[name]]
    if replay is not None:
        if len(replay) != cycles:
            raise ModelError(f"{len(replay)} replay bits for {cycles} cycles")
        lines.append("replay " + "".join("1" if bit else "0" for bit in replay))

    with tempfile.TemporaryDirectory(prefix="jessdm_model_") as folder:
        folder = Path(folder)
        (folder / "run.txt").write_text("\n".join(lines) + "\n")
        command = [str(BINARY), str(folder / "run.txt"), str(folder / "bits.txt")]
        if trace:
            command.append(str(folder / "trace.txt"))
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"model run failed ({result.returncode}): {result.stderr.strip()[-500:]}")

        figures = {}
        for line in result.stdout.splitlines():
            name, equals, value = line.partition(" = ")
            if not equals:
                raise ModelError(f"model printed '{line[:60]}'")
            figures[name] = float(value)
        for name in ("cycles", "x1_peak_v", "x2_peak_v"):
            if name not in figures:
                raise ModelError(f"model printed no {name}")

        words = (folder / "bits.txt").read_text().split()
        if len(words) != cycles or set(words) - {"0", "1"}:
            raise ModelError(f"model wrote {len(words)} bits for {cycles} cycles")
        bits = np.array([word == "1" for word in words], dtype=int)
        table = measure.read_table(folder / "trace.txt", ("time", "x1", "x2", "vs1", "vs2", "bit")) if trace else None

    return Result(bits, figures["x1_peak_v"], figures["x2_peak_v"], table)


def write_bits(path, bits, comment):
    rows = [" ".join(str(int(bit)) for bit in bits[start:start + 64]) for start in range(0, len(bits), 64)]
    Path(path).write_text(f"# {comment}\n" + "\n".join(rows) + "\n")


def tone(params, dbfs, tone_bin=TONE_BIN, counted=COUNTED_CYCLES, settle=SETTLE_CYCLES, seed=SEED,
         bits_path=None, comment=""):
    """Spectrum figures and peak swings of one coherent tone; the counted bits go to bits_path if given."""
    cycles = settle + counted
    result = simulate(params, cycles, amplitude_v=FULL_SCALE * 10 ** (dbfs / 20), tone_bin=tone_bin,
                      tone_cycles=counted, seed=seed, window=(settle, cycles))
    if bits_path is not None:
        write_bits(bits_path, result.bits[settle:], comment)
    figures = spectrum.tone_figures(spectrum.analyse(2.0 * result.bits[settle:] - 1, tone_bin=tone_bin))
    figures.update({"x1_peak_v": result.x1_peak_v, "x2_peak_v": result.x2_peak_v})
    return figures


def sweep(params):
    return [tone(params, dbfs)["sndr_db"] for dbfs in SWEEP_DBFS]


def sndr_figures(params):
    """Peak SNDR of the parameters as given and of their variants, and the ideal loop's SNDR."""
    variants = {
        "sndr_db": params,
        "sndr_gbw_low_db": gbw_scaled(params, GBW_LOW),
        "sndr_gbw_high_db": gbw_scaled(params, GBW_HIGH),
        "sndr_nocurve_db": without_curves(params),
    }
    table = {name: sweep(variant) for name, variant in variants.items()}
    best = int(np.argmax(table["sndr_db"]))
    ideal = tone(ideal_params(), IDEAL_DBFS)["sndr_db"]
    figures = {
        "sndr_peak_db": table["sndr_db"][best],
        "sndr_gbw_low_db": max(table["sndr_gbw_low_db"]),
        "sndr_gbw_high_db": max(table["sndr_gbw_high_db"]),
        "sndr_nocurve_db": max(table["sndr_nocurve_db"]),
        "peak_dbfs": float(SWEEP_DBFS[best]),
        "sndr_ideal_db": ideal,
        "ideal_error_db": abs(ideal - IDEAL_REFERENCE_DB),
    }
    figures["curve_effect_db"] = abs(figures["sndr_peak_db"] - figures["sndr_nocurve_db"])
    return figures, table


def write_sweep(path, table, command):
    names = list(table)
    lines = [f"# {command}", "amplitude_dbfs " + " ".join(names)]
    for row, dbfs in enumerate(SWEEP_DBFS):
        lines.append(f"{dbfs:g} " + " ".join(f"{table[name][row]:.2f}" for name in names))
    Path(path).write_text("\n".join(lines) + "\n")


def replay_peak(params, bits, vin, start, stop):
    """Peak |x1| of the first integrator alone, driven open loop by a recorded bit sequence."""
    if not 0 <= start < stop <= len(bits):
        raise ModelError(f"cycles {start} to {stop} do not lie within {len(bits)} bits")
    # the recorded runs are noiseless transients
    quiet = changed(params, noise_in_vrms=0.0, comp_noise_v=0.0)
    return simulate(quiet, len(bits), dc_v=vin, window=(start, stop), replay=bits,
                    servo_cycles=SERVO_CYCLES).x1_peak_v


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.model", description="behavioural model of the loop")
    commands = parser.add_subparsers(dest="command", required=True)

    sndr = commands.add_parser("sndr", help="amplitude sweep with its variants and the ideal loop")
    sndr.add_argument("--params", required=True)

    single = commands.add_parser("tone", help="one coherent tone")
    single.add_argument("--params", required=True)
    single.add_argument("--dbfs", type=float, required=True)
    single.add_argument("--bin", type=int, default=TONE_BIN)
    single.add_argument("--cycles", type=int, default=COUNTED_CYCLES, help="counted cycles")
    single.add_argument("--settle", type=int, default=SETTLE_CYCLES)
    single.add_argument("--seed", type=int, default=SEED)
    single.add_argument("--nocurve", action="store_true")
    single.add_argument("--gbw-scale", type=float, default=1.0)
    single.add_argument("--bits", help="file for the counted bits, 64 a line")

    open_loop = commands.add_parser("replay", help="first integrator driven by a recorded bit sequence")
    open_loop.add_argument("--params", required=True)
    open_loop.add_argument("--bits", required=True, help="file of 0/1 or +1/-1, one bit a cycle")
    open_loop.add_argument("--vin", type=float, required=True, help="DC input, differential volts")
    open_loop.add_argument("--start", type=int, required=True, help="first cycle of the peak window")
    open_loop.add_argument("--stop", type=int, required=True, help="cycle after the peak window")
    args = parser.parse_args(argv)

    try:
        params = read_params(args.params)
        if args.command == "sndr":
            figures, table = sndr_figures(params)
            write_sweep(params.folder / "model_sweep.txt", table,
                        f"python3 -m jessdm.model sndr --params {args.params}")
        elif args.command == "tone":
            if args.nocurve:
                params = without_curves(params)
            params = gbw_scaled(params, args.gbw_scale)
            command = "python3 -m jessdm.model " + " ".join(argv if argv is not None else sys.argv[1:])
            figures = tone(params, args.dbfs, args.bin, args.cycles, args.settle, args.seed,
                           args.bits, f"counted bits written by {command}")
        else:
            bits = spectrum.read_bitstream(args.bits) > 0
            figures = {"x1_peak_v": replay_peak(params, bits, args.vin, args.start, args.stop)}
    except measure.DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
