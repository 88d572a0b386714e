"""Driver of the Verilator model of the loop (model/, built by make model)."""

import argparse
import fcntl
import math
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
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
CURVE_POINTS = 1000
LINEAR = np.array([[-1.0, -1.0], [1.0, 1.0]])

SETTLE_CYCLES = 256
COUNTED_CYCLES = 2 ** 15
TONE_BIN = 75
SEED = 1
# the replay servo's two poles lie at 2 SERVO_CYCLES = 1000 Ts
SERVO_CYCLES = 500

# noiseless runs repeat exactly, so their means are taken over settling lengths
SETTLES = (256, 259, 262, 265)

# peak search: tones whose HD2 and HD3 fall in band, 1 dB steps where the peak lies
SEARCH_BINS = (13, 41, 75)
FINE_DBFS = tuple(range(-12, 0))
SWEEP_DBFS = (-40, -20) + FINE_DBFS
SEARCH_SEEDS = (1, 2, 3)
GBW_LOW, GBW_HIGH = 0.6, 1.4
IDEAL_DBFS = -6.0
IDEAL_REFERENCE_DB = 68.7

# the transistor spectrum's tone: 0.5 FS in bin 5 of 4096 counted cycles
COMPARE_BIN = 5
COMPARE_CYCLES = 4096
COMPARE_DBFS = 20 * math.log10(0.5)
COMPARE_SETTLES = tuple(range(256, 264))

# model processes at a time
WORKERS = 2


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


def design_timing():
    """The parameters that no integrator deck reads, at their design values: the loop delay of the derived
    coefficients, the HRZ half period after it, ideal DAC edges and comparator, and no noise."""
    td = coefficients.DESIGN["td_ns"] * 1e-9
    return {"td_s": td, "hrz_start_s": td + PERIOD / 2, "hrz_width_s": PERIOD / 2, "dac_edge_s": 0.0,
            "dac_skew_s": 0.0, "comp_delay_s": 0.0, "comp_noise_v": 0.0, "noise_in_vrms": 0.0}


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
    """Builds the model when it is missing or older than its sources or the Makefile."""
    sources = list(SOURCES.glob("*.sv")) + list(SOURCES.glob("*.cpp"))
    if not sources:
        raise ModelError(f"{SOURCES}: no model sources")
    newest = max(source.stat().st_mtime for source in sources + [ROOT / "Makefile"])

    # model benches of one signoff run start side by side, and two builds in one folder spoil each other
    BINARY.parent.mkdir(parents=True, exist_ok=True)
    with open(BINARY.parent / "build.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if BINARY.exists() and BINARY.stat().st_mtime >= newest:
            return
        try:
            result = subprocess.run(["make", "-C", str(ROOT), "model"], capture_output=True, text=True)
        except FileNotFoundError:
            raise ModelError("make is not installed") from None
    if result.returncode != 0 or not BINARY.exists():
        log = (result.stdout + result.stderr).strip().splitlines()
        raise ModelError("make model failed:\n" + "\n".join(log[-20:]))


def run_file(params, cycles, *, amplitude_v=0.0, dc_v=0.0, tone_bin=TONE_BIN, tone_cycles=COUNTED_CYCLES,
             tone_phase=0.0, seed=SEED, window=None, replay=None, servo_cycles=0):
    """Text of the harness's run file; the tone has tone_phase (rad) at time 0, and peaks and the trace cover the
    cycles in window (start, stop)."""
    start, stop = window if window is not None else (0, cycles)
    settings = {
        "cycles": cycles, "tone_cycles": tone_cycles, "tone_bin": tone_bin, "tone_phase": tone_phase,
        "amplitude_v": amplitude_v,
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
    return "\n".join(lines) + "\n"


def read_output(text, count):
    """Figures of each run from the harness's output: a line 'run = K' and then that run's 'name = value' lines."""
    runs = [None] * count
    current = None
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals:
            raise ModelError(f"model printed '{line[:60]}'")
        try:
            number = float(value)
        except ValueError:
            raise ModelError(f"model printed '{line[:60]}'") from None
        if name == "run":
            if not 0 <= number < count or number != int(number) or runs[int(number)] is not None:
                raise ModelError(f"model printed run {value} for {count} runs")
            current = runs[int(number)] = {}
        elif current is None:
            raise ModelError(f"model printed '{line[:60]}' before any run")
        else:
            current[name] = number

    for index, figures in enumerate(runs):
        if figures is None:
            raise ModelError(f"model printed nothing for run {index}")
        for name in ("cycles", "x1_peak_v", "x2_peak_v"):
            if name not in figures:
                raise ModelError(f"model printed no {name} for run {index}")
    return runs


def read_bits(path, cycles):
    """The harness's bit file: exactly cycles lines of 0 or 1."""
    raw = np.frombuffer(Path(path).read_bytes(), dtype=np.uint8)
    if len(raw) != 2 * cycles or np.any(raw[1::2] != ord("\n")) or np.any((raw[::2] | 1) != ord("1")):
        raise ModelError(f"model wrote {len(raw) // 2} bits or a line other than 0 or 1 for {cycles} cycles")
    return (raw[::2] == ord("1")).astype(int)


def run_model(runs, trace=False):
    """Results of several runs, given as (run file text, cycles), in one model process; a trace takes one run."""
    build()
    with tempfile.TemporaryDirectory(prefix="jessdm_model_") as folder:
        folder = Path(folder)
        command = [str(BINARY)]
        if trace:
            command += ["--trace", str(folder / "trace.txt")]
        for index, (text, _) in enumerate(runs):
            (folder / f"run{index}.txt").write_text(text)
            command += [str(folder / f"run{index}.txt"), str(folder / f"bits{index}.txt")]
        result = subprocess.run(command, capture_output=True, text=True)
        if result.returncode != 0:
            raise ModelError(f"model run failed ({result.returncode}): {result.stderr.strip()[-500:]}")
        figures = read_output(result.stdout, len(runs))

        results = []
        for index, (_, cycles) in enumerate(runs):
            bits = read_bits(folder / f"bits{index}.txt", cycles)
            if figures[index]["cycles"] != cycles:
                raise ModelError(f"model printed {figures[index]['cycles']:g} cycles for {cycles}")
            table = None
            if trace:
                table = measure.read_table(folder / "trace.txt", ("time", "x1", "x2", "vs1", "vs2", "bit"))
            results.append(Result(bits, figures[index]["x1_peak_v"], figures[index]["x2_peak_v"], table))
    return results


def simulate(params, cycles, *, trace=False, **settings):
    """One run of the model, with the settings of run_file."""
    return run_model([(run_file(params, cycles, **settings), cycles)], trace)[0]


def lanes():
    """Runs that one evaluation of the model steps side by side."""
    build()
    result = subprocess.run([str(BINARY), "--lanes"], capture_output=True, text=True)
    try:
        return int(result.stdout)
    except ValueError:
        raise ModelError(f"model printed '{result.stdout.strip()[:60]}' for its lanes") from None


def batches(noise_seeds, workers=WORKERS, width=None):
    """Run indices split into at most workers batches of whole lane groups.

    noise_seeds holds the input seed of each run, or None for a run without input noise. The lanes of a group share
    one noise source, so a group holds the runs of one seed, and runs without noise fill the last group of each seed.
    """
    width = width or lanes()
    seeds = {}
    quiet = []
    for index, seed in enumerate(noise_seeds):
        if seed is None:
            quiet.append(index)
        else:
            seeds.setdefault(seed, []).append(index)

    groups = []
    for members in seeds.values():
        for first in range(0, len(members), width):
            group = members[first:first + width]
            while len(group) < width and quiet:
                group.append(quiet.pop(0))
            groups.append(group)
    groups += [quiet[first:first + width] for first in range(0, len(quiet), width)]

    split = [[] for _ in range(min(workers, len(groups)))]
    for group in groups:
        min(split, key=len).extend(group)
    return split


def write_bits(path, bits, comment, tone_bin=None):
    """The counted bits as a record for spectrum.read_bitstream: the comment, the header, one bit a line."""
    spectrum.write_bitstream(path, np.asarray(bits, dtype=int), tone_bin, comment)


def tone_run(params, dbfs, tone_bin=TONE_BIN, counted=COUNTED_CYCLES, settle=SETTLE_CYCLES, seed=SEED,
             full_scale=FULL_SCALE):
    """Run file text and cycles of one coherent tone."""
    cycles = settle + counted

    # the tone keeps its phase at the first counted cycle, so a longer settling starts the loop on another phase
    # of the tone and leads it through another limit cycle, where a plain shift of the window would not
    phase = -2 * math.pi * tone_bin * ((settle - SETTLE_CYCLES) % counted) / counted
    text = run_file(params, cycles, amplitude_v=full_scale * 10 ** (dbfs / 20), tone_bin=tone_bin,
                    tone_cycles=counted, tone_phase=phase, seed=seed, window=(settle, cycles))
    return text, cycles


def tone_figures(result, tone_bin=TONE_BIN, settle=SETTLE_CYCLES, bits_path=None, comment=""):
    """Spectrum figures and peak swings of a tone's result; the counted bits go to bits_path if given."""
    if bits_path is not None:
        write_bits(bits_path, result.bits[settle:], comment, tone_bin)
    samples = 2.0 * result.bits[settle:] - 1
    figures = spectrum.tone_figures(spectrum.analyse(samples, tone_bin=tone_bin))
    figures.update({"x1_peak_v": result.x1_peak_v, "x2_peak_v": result.x2_peak_v})
    return figures


def tone(params, dbfs, tone_bin=TONE_BIN, counted=COUNTED_CYCLES, settle=SETTLE_CYCLES, seed=SEED,
         bits_path=None, comment="", full_scale=FULL_SCALE):
    """Spectrum figures and peak swings of one coherent tone; the counted bits go to bits_path if given."""
    result = run_model([tone_run(params, dbfs, tone_bin, counted, settle, seed, full_scale)])[0]
    return tone_figures(result, tone_bin, settle, bits_path, comment)


def tones(jobs):
    """Figures of tone(**job) for every job, in order, in at most WORKERS model processes at a time."""
    build()
    names = ("tone_bin", "settle", "bits_path", "comment")
    runs = [tone_run(**{name: value for name, value in job.items() if name not in names[2:]}) for job in jobs]
    seeds = [None if job["params"].values["noise_in_vrms"] == 0 else job.get("seed", SEED) for job in jobs]

    results = [None] * len(jobs)

    def run_batch(batch):
        for index, result in zip(batch, run_model([runs[index] for index in batch])):
            results[index] = result

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(run_batch, batches(seeds)))
    return [tone_figures(result, **{name: job[name] for name in names if name in job})
            for result, job in zip(results, jobs)]


def power_mean(values_db):
    return float(10 * np.log10(np.mean(10 ** (np.asarray(values_db) / 10))))


def mean(runs):
    """Mean, minimum and maximum of SNDR, HD2, HD3 and in-band noise over runs of one tone.

    Noise and distortion, HD2, HD3 and the in-band noise are averaged as powers, and the SNDR of the mean is the
    mean signal over the mean noise and distortion. A harmonic above the band has no figure and no mean.
    """
    signals = [run["signal_dbfs"] for run in runs]
    signal = float(np.mean(signals))
    summary = {"signal_dbfs": (signal, min(signals), max(signals))}
    distortion = power_mean([run["signal_dbfs"] - run["sndr_db"] for run in runs])
    for name in ("sndr_db", "hd2_dbc", "hd3_dbc", "noise_dbfs"):
        if not all(name in run for run in runs):
            continue
        values = [run[name] for run in runs]
        average = signal - distortion if name == "sndr_db" else power_mean(values)
        summary[name] = (float(average), float(min(values)), float(max(values)))
    return summary


def spread(summary, name="sndr_db"):
    _, low, high = summary[name]
    return high - low


def search_jobs(params, tone_bins=SEARCH_BINS, amplitudes=SWEEP_DBFS, seeds=SEARCH_SEEDS, full_scale=FULL_SCALE):
    """Points (tone_bin, dbfs) of a search and the tone jobs of every point and seed, point by point."""
    points = [(tone_bin, dbfs) for tone_bin in tone_bins for dbfs in amplitudes]
    jobs = [{"params": params, "dbfs": dbfs, "tone_bin": tone_bin, "seed": seed, "full_scale": full_scale}
            for tone_bin, dbfs in points for seed in seeds]
    return points, jobs


def search_table(points, runs):
    """Seed means of the runs of search_jobs, keyed by (tone_bin, dbfs)."""
    count = len(runs) // len(points)
    return {point: mean(runs[index * count:(index + 1) * count]) for index, point in enumerate(points)}


def search(params, tone_bins=SEARCH_BINS, amplitudes=SWEEP_DBFS, seeds=SEARCH_SEEDS, full_scale=FULL_SCALE):
    """Seed means of every tone and amplitude, keyed by (tone_bin, dbfs)."""
    points, jobs = search_jobs(params, tone_bins, amplitudes, seeds, full_scale)
    return search_table(points, tones(jobs))


def peaks(table):
    """Amplitude of the highest mean SNDR of each tone, keyed by tone bin."""
    best = {}
    for (tone_bin, dbfs), summary in table.items():
        if tone_bin not in best or summary["sndr_db"][0] > table[(tone_bin, best[tone_bin])]["sndr_db"][0]:
            best[tone_bin] = dbfs
    return best


def worst_peak(table):
    """Tone bin, amplitude and mean SNDR of the lowest of the tones' peaks."""
    best = peaks(table)
    tone_bin = min(best, key=lambda key: table[(key, best[key])]["sndr_db"][0])
    return tone_bin, best[tone_bin], table[(tone_bin, best[tone_bin])]["sndr_db"][0]


def settled_jobs(params, dbfs, tone_bin=TONE_BIN, counted=COUNTED_CYCLES, settles=SETTLES, full_scale=FULL_SCALE):
    return [{"params": params, "dbfs": dbfs, "tone_bin": tone_bin, "counted": counted, "settle": settle,
             "full_scale": full_scale} for settle in settles]


def settled_mean(params, dbfs, tone_bin=TONE_BIN, counted=COUNTED_CYCLES, settles=SETTLES, full_scale=FULL_SCALE):
    return mean(tones(settled_jobs(params, dbfs, tone_bin, counted, settles, full_scale)))


def sndr_figures(params, full_scale=FULL_SCALE):
    """Peak search of the parameters as given and with both GBWs scaled, the curve effect and the ideal loop."""
    variants = {
        "sndr": params,
        "sndr_gbw_low": gbw_scaled(params, GBW_LOW),
        "sndr_gbw_high": gbw_scaled(params, GBW_HIGH),
    }

    # every independent run goes in one batch, so that the lanes of the model stay full
    jobs, spans = [], {}
    for name, variant in variants.items():
        points, variant_jobs = search_jobs(variant, full_scale=full_scale)
        spans[name] = (points, len(jobs), len(jobs) + len(variant_jobs))
        jobs += variant_jobs
    ideal_first = len(jobs)
    jobs += settled_jobs(ideal_params(), IDEAL_DBFS)
    runs = tones(jobs)
    tables = {name: search_table(points, runs[first:last]) for name, (points, first, last) in spans.items()}
    ideal = mean(runs[ideal_first:])

    nominal = tables["sndr"]
    figures = peak_figures(nominal)
    worst_bin = figures["peak_bin"]
    for name in ("sndr_gbw_low", "sndr_gbw_high"):
        figures[f"{name}_db"] = worst_peak(tables[name])[2]

    # lighter: the curves act at large amplitude, so only the worst tone's 1 dB grid is run without them
    tables["sndr_nocurve"] = search(without_curves(params), (worst_bin,), FINE_DBFS, full_scale=full_scale)
    with_curves = max(nominal[(worst_bin, dbfs)]["sndr_db"][0] for dbfs in FINE_DBFS)
    figures["sndr_nocurve_db"] = worst_peak(tables["sndr_nocurve"])[2]
    figures["curve_effect_db"] = abs(with_curves - figures["sndr_nocurve_db"])

    figures["sndr_ideal_db"] = ideal["sndr_db"][0]
    figures["sndr_ideal_spread_db"] = spread(ideal)
    figures["ideal_error_db"] = abs(figures["sndr_ideal_db"] - IDEAL_REFERENCE_DB)
    return figures, tables


def write_sweep(path, tables, command):
    """Every tone and amplitude of the search, with the spread over the seeds; nan where a variant was not run."""
    names = list(tables)
    header = ["tone_bin", "amplitude_dbfs"]
    for name in names:
        header += [f"{name}_db", f"{name}_spread_db"]
    lines = [f"# {command}", " ".join(header)]
    points = sorted({point for table in tables.values() for point in table})
    for tone_bin, dbfs in points:
        row = [f"{tone_bin:d}", f"{dbfs:g}"]
        for name in names:
            summary = tables[name].get((tone_bin, dbfs))
            row += [f"{summary['sndr_db'][0]:.2f}", f"{spread(summary):.2f}"] if summary else ["nan", "nan"]
        lines.append(" ".join(row))
    Path(path).write_text("\n".join(lines) + "\n")


def settled_figures(summary, runs):
    """Mean, minimum and maximum of a settled mean's SNDR, HD2, HD3 and in-band noise, as named figures."""
    figures = {"runs": runs}
    for name in ("sndr_db", "hd2_dbc", "hd3_dbc", "noise_dbfs"):
        if name in summary:
            stem, unit = name.rsplit("_", 1)
            figures[name], figures[f"{stem}_min_{unit}"], figures[f"{stem}_max_{unit}"] = summary[name]
    return figures


def compare(params, full_scale=FULL_SCALE):
    """The transistor spectrum's tone on the noiseless model, over settling lengths: mean, minimum and maximum."""
    quiet = changed(params, noise_in_vrms=0.0, comp_noise_v=0.0)
    summary = settled_mean(quiet, COMPARE_DBFS, COMPARE_BIN, COMPARE_CYCLES, COMPARE_SETTLES, full_scale)
    return settled_figures(summary, len(COMPARE_SETTLES))


def override(params, settings, scales):
    """The parameters with NAME=VALUE settings and NAME=FACTOR scales applied; every name must be a parameter."""
    values = dict(params.values)
    for pairs, scaled in ((settings, False), (scales, True)):
        for pair in pairs:
            name, equals, text = pair.partition("=")
            if not equals or name not in values or isinstance(values[name], str):
                raise ModelError(f"'{pair}' is not NAME=NUMBER of a numeric model parameter")
            try:
                number = float(text)
            except ValueError:
                raise ModelError(f"'{pair}': '{text}' is not a number") from None
            values[name] = values[name] * number if scaled else number
    return replace(params, values=values)


def peak_figures(table):
    """The lowest of the tones' peaks in a search table, each tone's peak and the largest spread of the seeds there."""
    worst_bin, worst_dbfs, worst = worst_peak(table)
    figures = {"sndr_peak_db": worst, "peak_bin": worst_bin, "peak_dbfs": worst_dbfs}
    best = peaks(table)
    for tone_bin, dbfs in best.items():
        figures[f"sndr_peak_bin{tone_bin}_db"] = table[(tone_bin, dbfs)]["sndr_db"][0]
        figures[f"peak_bin{tone_bin}_dbfs"] = dbfs
    figures["sndr_seed_spread_db"] = max(spread(table[point]) for point in best.items())
    return figures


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

    sndr = commands.add_parser("sndr", help="peak search with its variants and the ideal loop")
    sndr.add_argument("--params", required=True)

    alone = commands.add_parser("search", help="peak search of the parameters alone, with changes for a what-if")
    alone.add_argument("--params", required=True)
    alone.add_argument("--set", action="append", default=[], metavar="NAME=VALUE", help="set a parameter")
    alone.add_argument("--scale", action="append", default=[], metavar="NAME=FACTOR", help="scale a parameter")

    against = commands.add_parser("compare", help="the transistor spectrum's tone, noiseless, over settling lengths")
    against.add_argument("--params", required=True)

    single = commands.add_parser("tone", help="one coherent tone")
    single.add_argument("--params", required=True)
    single.add_argument("--dbfs", type=float, required=True)
    single.add_argument("--bin", type=int, default=TONE_BIN)
    single.add_argument("--cycles", type=int, default=COUNTED_CYCLES, help="counted cycles")
    single.add_argument("--settle", type=int, default=SETTLE_CYCLES)
    single.add_argument("--seed", type=int, default=SEED)
    single.add_argument("--nocurve", action="store_true")
    single.add_argument("--gbw-scale", type=float, default=1.0)
    single.add_argument("--bits", help="file for the counted bits, with a header line and one bit a line")

    open_loop = commands.add_parser("replay", help="first integrator driven by a recorded bit sequence")
    open_loop.add_argument("--params", required=True)
    open_loop.add_argument("--bits", required=True, help="file of 0/1 or +1/-1, one bit a cycle")
    open_loop.add_argument("--length", type=int, default=None,
                           help="number of bits, for a file without a '# bits N' header")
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
        elif args.command == "search":
            figures = peak_figures(search(override(params, args.set, args.scale)))
        elif args.command == "compare":
            figures = compare(params)
        elif args.command == "tone":
            if args.nocurve:
                params = without_curves(params)
            params = gbw_scaled(params, args.gbw_scale)
            command = "python3 -m jessdm.model " + " ".join(argv if argv is not None else sys.argv[1:])
            figures = tone(params, args.dbfs, args.bin, args.cycles, args.settle, args.seed,
                           args.bits, f"counted bits written by {command}")
        else:
            bits = spectrum.read_bitstream(args.bits, args.length).bits > 0
            figures = {"x1_peak_v": replay_peak(params, bits, args.vin, args.start, args.stop)}
    except measure.DataError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
