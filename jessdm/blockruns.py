import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import coefficients, measure, post

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 1 / coefficients.FS

DECKS = {
    "ota1_loop": "benches/ota1_loop.sp",
    "ota2_loop": "benches/ota2_loop.sp",
    "ota1_linear": "benches/ota1_linear.sp",
    "ota2_linear": "benches/ota2_linear.sp",
    "integrator1_noise": "benches/integrator1_noise.sp",
    "comparator_delay": "benches/comparator_delay.sp",
    "comparator_noise": "benches/comparator_noise.sp",
    "loop_delay": "benches/loop_delay.sp",
    "loop_elements": "benches/loop_elements.sp",
    "ota1_step": "benches/ota1_step.sp",
    "ota2_step": "benches/ota2_step.sp",
    "modulator_dc": "benches/modulator_dc.sp",
}

PARAMETERS = (
    "ota1_gbw_hz", "ota2_gbw_hz", "ota1_dc_gain", "ota2_dc_gain", "ota1_rout_ohm", "ota2_rout_ohm",
    "ota1_curve", "ota2_curve", "r1_ohm", "rdac1_ohm", "r2_ohm", "rdac2_ohm", "rh_ohm",
    "c1_f", "c2_f", "csum1_f", "csum2_f", "vdac1_one_v", "vdac1_zero_v", "vdac2_one_v", "vdac2_zero_v",
    "vh_one_v", "vh_zero_v", "td_s", "hrz_start_s", "hrz_width_s", "dac_edge_s", "dac_skew_s",
    "comp_delay_s", "comp_noise_v", "noise_in_vrms",
)
CURVES = ("ota1_curve", "ota2_curve")
SIGNED = ("vdac1_one_v", "vdac1_zero_v", "vdac2_one_v", "vdac2_zero_v", "vh_one_v", "vh_zero_v", "dac_skew_s")

INCLUDE = re.compile(r"""^\s*\.inc(?:lude)?\s+(?:"([^"]+)"|'([^']+)'|(\S+))\s*$""", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)
LEAF = re.compile(r"^spice/([^/]+)\.sp$")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted", re.IGNORECASE)

# line-fit windows around the dac edge, the later one after the summing node has settled (about 10 ns)
STEP_BEFORE = (-20e-9, -1e-9)
STEP_AFTER = (10e-9, 30e-9)


class RunError(RuntimeError):
    pass


def defined_subcircuits(text):
    return {match.group(1).lower() for match in map(SUBCKT.match, text.splitlines()) if match}


def expand(path, root, leaves, chain=()):
    lines = []
    for line in Path(path).read_text().splitlines():
        match = INCLUDE.match(line)
        if not match:
            lines.append(line)
            continue
        name = next(group for group in match.groups() if group)
        leaf = LEAF.match(name)
        if leaf and leaf.group(1).lower() in leaves:
            continue
        target = (Path(root) / name).resolve()
        if not target.is_file():
            raise RunError(f"{path}: included file {name} not found under {root}")
        if target in chain:
            raise RunError(f"{path}: {name} includes itself")
        lines.extend(expand(target, root, leaves, chain + (target,)))
    return lines


def set_parameters(lines, deck, values):
    """Deck lines with each named .param line given a new value; a name the deck does not define fails."""
    lines = list(lines)
    for name, value in values.items():
        pattern = re.compile(rf"^\s*\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.IGNORECASE)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise RunError(f"{deck}: {len(found)} lines '.param {name}=...' where one is needed")
        lines[found[0]] = f".param {name}={value!r}"
    return lines


def prepare_deck(deck, root, header, netlist, params=None):
    """Deck text for ngspice as signoff builds it: title, header, cells, then the deck with its includes resolved."""
    leaves = defined_subcircuits(Path(netlist).read_text())
    lines = expand(deck, root, leaves, (Path(deck).resolve(),))
    if not lines:
        raise RunError(f"{deck}: empty deck")
    lines = set_parameters(lines, deck, params or {})
    # signoff puts the project's root for $ROOT in its decks
    lines = [line.replace("$ROOT", str(Path(root).resolve())) for line in lines]
    body = [lines[0], f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    return "\n".join(body + lines[1:]) + "\n"


def read_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            figures.setdefault(match.group(1), []).append(value)
    return figures


def figure(figures, deck, name):
    values = figures.get(name)
    if not values:
        raise RunError(f"{deck}: no figure {name}")
    if len(values) > 1:
        raise RunError(f"{deck}: figure {name} printed {len(values)} times")
    if not math.isfinite(values[0]):
        raise RunError(f"{deck}: figure {name} is not a finite number")
    return values[0]


def run_deck(name, out, header, netlist, root=ROOT, params=None):
    deck = Path(root) / DECKS[name]
    folder = Path(out) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(prepare_deck(deck, root, header, netlist, params))

    # the kit's init loads the psp models, so it must sit beside the deck
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk")
    init = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not init.is_file():
        raise RunError(f"{init}: no such file")
    shutil.copy(init, folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("\nset num_threads=1\n")

    environment = dict(os.environ, PDK_ROOT=pdk_root, PDK="ihp-sg13g2")
    log = folder / "run.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    failed = [line.strip() for line in text.splitlines() if FAILURE.search(line) and not FIGURE.match(line)]
    if result.returncode != 0 or failed:
        reason = failed[0] if failed else f"exit status {result.returncode}"
        raise RunError(f"{DECKS[name]}: simulation failed ({reason}); see {log}")
    return folder, read_figures(text)


def input_curve(vsum, iout, least=41, span=0.25):
    """First-stage current over its small-signal transconductance at vs = 0, offset removed."""
    vsum = np.asarray(vsum, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if len(vsum) < least or len(iout) != len(vsum):
        raise measure.DataError(f"sweep holds {len(vsum)} points, {least} needed")
    if not (np.all(np.isfinite(vsum)) and np.all(np.isfinite(iout))):
        raise measure.DataError("sweep holds nan or inf")
    if np.any(np.diff(vsum) <= 0):
        raise measure.DataError("summing-node voltage does not rise through the sweep")
    if vsum[0] > -span or vsum[-1] < span:
        raise measure.DataError(f"sweep spans {vsum[0]:.3f} to {vsum[-1]:.3f} V, +/-{span} V needed")

    step = 2 * float(np.median(np.diff(vsum)))
    offset = np.interp(0.0, vsum, iout)
    gsmall = (np.interp(step, vsum, iout) - np.interp(-step, vsum, iout)) / (2 * step)
    if not np.isfinite(gsmall) or gsmall == 0:
        raise measure.DataError("no slope at the centre of the sweep")
    return (iout - offset) / gsmall


def write_curve(path, vsum, curve, source):
    lines = [f"# written by python3 -m jessdm.blockruns from {source}",
             "# vs (V), first-stage current over its gm at vs = 0 (V)"]
    lines += [f"{v:.6e} {y:.6e}" for v, y in zip(vsum, curve)]
    Path(path).write_text("\n".join(lines) + "\n")


def linear_at(time, signal, start, stop, at, points=200):
    if start < time[0] or stop > time[-1]:
        raise measure.DataError(f"fit window {start:.4g} to {stop:.4g} s lies outside the record")
    grid = np.linspace(start, stop, points)
    slope, value = np.polyfit(grid - at, np.interp(grid, time, signal), 1)
    return value


def step_resistance(time, x, current, edge, before=STEP_BEFORE, after=STEP_AFTER):
    """Output resistance from the jump of x against the jump of the capacitor current at a DAC edge.

    Both signals are fitted by a line before the edge and a line after the summing node has settled, and each line is
    extrapolated to the edge. x jumps against the direction of its ramp, so the result is -dx/di.
    """
    time = np.asarray(time, dtype=float)

    def jump(signal):
        signal = np.asarray(signal, dtype=float)
        return (linear_at(time, signal, edge + after[0], edge + after[1], edge)
                - linear_at(time, signal, edge + before[0], edge + before[1], edge))

    current_step = jump(current)
    if abs(current_step) < 1e-12:
        raise measure.DataError("no current step at the edge")
    return -jump(x) / current_step


def drive_edge(time, drive):
    level = 0.5 * (np.max(drive) + np.min(drive))
    edges = np.concatenate((measure.crossings(time, drive, level, True), measure.crossings(time, drive, level, False)))
    if len(edges) != 1:
        raise measure.DataError(f"the dac drive switches {len(edges)} times, once expected")
    return float(edges[0])


def hrz_start(time, clk, hp, hn, period=PERIOD):
    """Median delay from a clock rising edge to the start of its HRZ active half."""
    edges = measure.crossings(time, clk, 0.5 * (np.max(clk) + np.min(clk)))
    starts = np.sort(np.concatenate([measure.crossings(time, gate, 0.5 * (np.max(gate) + np.min(gate)))
                                     for gate in (hp, hn)]))
    delays = []
    for edge in edges:
        later = starts[(starts > edge + period / 4) & (starts < edge + period)]
        if len(later):
            delays.append(later[0] - edge)
    if not delays:
        raise measure.DataError("the hrz path never starts its active half")
    return float(np.median(delays))


def transition_time(time, signals):
    """Median 10-90% time over every rising and falling edge of the given drive signals."""
    times = []
    for signal in signals:
        low, high = np.min(signal), np.max(signal)
        levels = [low + fraction * (high - low) for fraction in (0.1, 0.5, 0.9)]
        for rising in (True, False):
            first, middle, last = (measure.crossings(time, signal, level, rising) for level in levels)
            if not rising:
                first, last = last, first
            for centre in middle:
                before = first[first <= centre]
                after = last[last >= centre]
                if len(before) and len(after):
                    times.append(after[0] - before[-1])
    if not times:
        raise measure.DataError("the dac drive has no complete edge")
    return float(np.median(times))


def write_params(path, params, comments=(), zero=()):
    """The parameter file; every number must be positive but the signed ones and those named in zero."""
    missing = [name for name in PARAMETERS if name not in params]
    unknown = [name for name in params if name not in PARAMETERS]
    if missing or unknown:
        raise RunError(f"parameters missing: {', '.join(missing) or 'none'}; unknown: {', '.join(unknown) or 'none'}")
    lines = [f"# {comment}" for comment in comments]
    for name in PARAMETERS:
        value = params[name]
        if name in CURVES:
            if not isinstance(value, str) or not value or not (Path(path).parent / value).is_file():
                raise RunError(f"{name}: no curve file {value!r} beside {path}")
            lines.append(f"{name} = {value}")
            continue
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise RunError(f"{name}: {value!r} is not a number") from None
        if not math.isfinite(number):
            raise RunError(f"{name}: {number} is not finite")
        if name not in SIGNED and (number < 0 if name in zero else number <= 0):
            raise RunError(f"{name}: {number} is not positive")
        lines.append(f"{name} = {number:.6g}")
    Path(path).write_text("\n".join(lines) + "\n")


def loop_parameters(run, out):
    params = {}
    for ota in ("ota1", "ota2"):
        deck, figures = run(f"{ota}_loop")
        params[f"{ota}_gbw_hz"] = 1e6 * figure(figures, deck, "gbw_mhz")
        params[f"{ota}_dc_gain"] = 10 ** (figure(figures, deck, "dc_gain_db") / 20)
    return params


def curve_parameters(run, out):
    params = {}
    for ota in ("ota1", "ota2"):
        deck, _ = run(f"{ota}_linear")
        table = measure.read_table(Path(out) / f"{ota}_linear" / "sweep.txt", ("vsum", "iout"))
        name = f"{ota}_curve.txt"
        write_curve(Path(out) / name, table["vsum"], input_curve(table["vsum"], table["iout"]), deck)
        params[f"{ota}_curve"] = name
    return params


def step_parameters(run, out):
    params = {}
    for ota in ("ota1", "ota2"):
        run(f"{ota}_step")
        table = measure.read_table(Path(out) / f"{ota}_step" / "step.txt", ("time", "drive", "x", "icap"))
        edge = drive_edge(table["time"], table["drive"])
        params[f"{ota}_rout_ohm"] = step_resistance(table["time"], table["x"], table["icap"], edge)
    return params


def element_parameters(run, out):
    deck, figures = run("loop_elements")

    # a bias block that fails to start leaves both ota outputs railed with x still at zero
    if figure(figures, deck, "xop_mv") > 10 or figure(figures, deck, "xcm_mv") > 50:
        raise RunError(f"{deck}: an ota is not at its operating point (xop_mv, xcm_mv)")

    value = {name: figure(figures, deck, name) for name in (
        "r1_ohm", "rdac1_one_ohm", "rdac1_zero_ohm", "r2_ohm", "rdac2_one_ohm", "rdac2_zero_ohm",
        "rh_active_one_ohm", "rh_active_zero_ohm", "rh_rest_one_ohm", "rh_rest_zero_ohm", "c1_f", "c2_f", "csum1_f", "csum2_f",
        "vdac1_one_v", "vdac1_zero_v", "vdac2_one_v", "vdac2_zero_v", "vh_one_v", "vh_zero_v")}
    params = {name: value[name] for name in (
        "r1_ohm", "r2_ohm", "c1_f", "c2_f", "csum1_f", "csum2_f",
        "vdac1_one_v", "vdac1_zero_v", "vdac2_one_v", "vdac2_zero_v", "vh_one_v", "vh_zero_v")}

    # the switches differ a little between the bit values, so each dac path takes their mean
    params["rdac1_ohm"] = 0.5 * (value["rdac1_one_ohm"] + value["rdac1_zero_ohm"])
    params["rdac2_ohm"] = 0.5 * (value["rdac2_one_ohm"] + value["rdac2_zero_ohm"])
    params["rh_ohm"] = 0.5 * (value["rh_active_one_ohm"] + value["rh_active_zero_ohm"])
    comments = [f"rh in its zero state: {value['rh_rest_one_ohm']:.6g} ohm (bit 1), "
                f"{value['rh_rest_zero_ohm']:.6g} ohm (bit 0)"]
    return params, comments


def timing_parameters(run, out):
    deck, figures = run("loop_delay")
    widths = figures.get("hrz_width_ns")
    if not widths or not all(math.isfinite(width) for width in widths):
        raise RunError(f"{deck}: no finite figure hrz_width_ns")
    table = measure.read_table(Path(out) / "loop_delay" / "timing.txt", ("time", "clk", "d", "db", "hp", "hn", "idac1"))
    params = {
        "dac_skew_s": 1e-12 * post.timing_figures(Path(out) / "loop_delay")["dac1_skew_ps"],
        "td_s": 1e-9 * figure(figures, deck, "td_ns"),
        "hrz_width_s": 1e-9 * float(np.mean(widths)),
        "hrz_start_s": hrz_start(table["time"], table["clk"], table["hp"], table["hn"]),
        "dac_edge_s": transition_time(table["time"], (table["d"], table["db"])),
    }
    return params


def comparator_parameters(run, out):
    deck, figures = run("comparator_delay")
    params = {"comp_delay_s": 1e-9 * figure(figures, deck, "decision_ns")}
    deck, figures = run("comparator_noise")
    params["comp_noise_v"] = figure(figures, deck, "comp_noise_v")
    return params


def noise_parameters(run, out):
    run("integrator1_noise")
    return {"noise_in_vrms": 1e-6 * post.noise_figures(Path(out) / "integrator1_noise")["noise_uvrms"]}


def corner_comments():
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    return [f"block runs at corner {corner}: {os.environ.get('SIGNOFF_PROCESS', '?')}, "
            f"{os.environ.get('SIGNOFF_VDD', '?')} V, {os.environ.get('SIGNOFF_TEMP', '?')} C",
            "x steps against the direction of its ramp by rout times the step of i"]


def run_groups(out, header, netlist, groups, root=ROOT):
    """Parameters and comments of the parameter groups, each called with run and out, in order."""
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)

    latest = []

    def run(name):
        print(f"running {DECKS[name]}", file=sys.stderr, flush=True)
        latest.append(DECKS[name])
        _, figures = run_deck(name, out, header, netlist, root)
        return DECKS[name], figures

    # every deck's output is read right after its run, so a bad file belongs to the latest deck
    params, comments = {}, []
    try:
        for group in groups:
            found = group(run, out)
            if isinstance(found, tuple):
                found, notes = found
                comments += notes
            params.update(found)
    except measure.DataError as error:
        raise RunError(f"{latest[-1] if latest else 'no deck'}: {error}") from None
    return params, comments


def block_runs(out, header, netlist, root=ROOT):
    groups = (loop_parameters, curve_parameters, noise_parameters, timing_parameters, comparator_parameters,
              step_parameters, element_parameters)
    params, comments = run_groups(out, header, netlist, groups, root)
    write_params(Path(out) / "params.txt", params, corner_comments() + comments)
    return params


def partial_runs(out, header, netlist, groups, design, root=ROOT):
    """The parameters of the given groups from their decks, every other parameter from design (a dict)."""
    params, comments = run_groups(out, header, netlist, groups, root)
    overlap = set(params) & set(design)
    if overlap:
        raise RunError(f"design values given for parameters of the block runs: {', '.join(sorted(overlap))}")
    params.update(design)
    comments.append("design values, no block run: " + ", ".join(sorted(design)))
    write_params(Path(out) / "params.txt", params, corner_comments() + comments, zero=tuple(design))
    return params


def integrator_runs(out, header, netlist, design, root=ROOT):
    """Both OTAs and the loop elements from their decks, every other parameter from design (a dict).

    These decks hold the integrators' own passives and OTAs. The timing decks, the noise and the
    comparator are left to design, because their decks take most of the block runs' time.
    """
    groups = (loop_parameters, curve_parameters, step_parameters, element_parameters)
    return partial_runs(out, header, netlist, groups, design, root)


def replay_runs(out, header, netlist, design, root=ROOT):
    """Every deck that an open-loop replay of the first integrator reads; the comparator and the noise,
    which a replay of a noiseless transistor run never uses, from design (a dict)."""
    groups = (loop_parameters, curve_parameters, timing_parameters, step_parameters, element_parameters)
    return partial_runs(out, header, netlist, groups, design, root)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.blockruns",
                                     description="behavioural-model parameters from the block decks at one corner")
    parser.add_argument("--out", required=True, help="folder for the runs, params.txt and the curve files")
    args = parser.parse_args(argv)

    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set; run under signoff or set it by hand", file=sys.stderr)
        return 1

    try:
        params = block_runs(args.out, header, netlist)
    except (RunError, measure.DataError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in PARAMETERS:
        if name not in CURVES:
            print(f"param_{name} = {params[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
