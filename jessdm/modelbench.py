import argparse
import math
import os
import resource
import sys
from pathlib import Path

from . import blockruns, coefficients, measure, model, post

SWING_VIN_FS = 0.5
TONE_DBFS = -6.0


def environment():
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ.get("SIGNOFF_DIR", "."))
    except KeyError as missing:
        raise blockruns.RunError(f"{missing.args[0]} is not set; run under signoff or set it by hand") from None


def reference(name):
    text = os.environ.get(name)
    if text is None:
        raise blockruns.RunError(f"{name} is not set; signoff sets it at every corner")
    try:
        value = float(text)
    except ValueError:
        raise blockruns.RunError(f"{name} = '{text}' is not a number") from None
    if not math.isfinite(value):
        raise blockruns.RunError(f"{name} = '{text}' is not finite")
    return value


def full_scale():
    """Differential full scale of the corner, vrefp - vrefn."""
    scale = reference("SIGNOFF_VREFP") - reference("SIGNOFF_VREFN")
    if scale <= 0:
        raise blockruns.RunError(f"SIGNOFF_VREFP - SIGNOFF_VREFN = {scale:g} V, a positive full scale is needed")
    return scale


def parameters(folder, header, netlist):
    blockruns.block_runs(folder / "blocks", header, netlist)
    return model.read_params(folder / "blocks" / "params.txt")


def cpu_seconds():
    own, children = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def sndr(folder, header, netlist):
    scale = full_scale()
    params = parameters(folder, header, netlist)
    start = cpu_seconds()
    figures, tables = model.sndr_figures(params, scale)
    figures["model_cpu_s"] = cpu_seconds() - start
    model.write_sweep(folder / "sweep.txt", tables, "python3 -m jessdm.modelbench sndr")
    return figures


def tone(folder, header, netlist):
    """One noiseless tone at TONE_DBFS over the integrators' block runs, timing at design values, over settlings."""
    scale = full_scale()
    blockruns.integrator_runs(folder / "blocks", header, netlist, model.design_timing())
    params = model.read_params(folder / "blocks" / "params.txt")
    start = cpu_seconds()
    summary = model.settled_mean(params, TONE_DBFS, full_scale=scale)
    figures = model.settled_figures(summary, len(model.SETTLES))
    figures["model_cpu_s"] = cpu_seconds() - start
    return figures


def read_transistor_run(run):
    """Bits of every cycle, loop delay and peak x1 of the counted cycles of one modulator_dc run folder."""
    table = measure.read_table(run / "modulator.txt", post.MODULATOR_COLUMNS)
    time = table["time"]
    edges = measure.clock_edges(time, table["clk"], post.SETTLE_CYCLES + post.COUNTED_CYCLES, 0)
    bits = measure.bits(time, table["dout"], edges, post.PERIOD)
    td = measure.loop_delay(time, table["clk"], table["drive"], edges, post.PERIOD)
    peak = measure.peak(time, table["x1"], edges[post.SETTLE_CYCLES], edges[-1] + post.PERIOD)
    return bits, td, peak


def transistor_swing(folder, header, netlist, vin_fs):
    run, _ = blockruns.run_deck("modulator_dc", folder, header, netlist, params={"vin_fs": vin_fs})
    return (*read_transistor_run(run), post.run_statistics(run / "run.log"))


def replay_figures(params, bits, td, transistor, vin_fs, scale):
    # the replay takes the transistor run's own loop delay
    replayed = model.replay_peak(model.changed(params, td_s=td), bits, vin_fs * scale, post.SETTLE_CYCLES, len(bits))
    return {
        "x1_transistor_v": transistor,
        "x1_model_v": replayed,
        "swing_error_pct": 100 * abs(replayed - transistor) / transistor,
        "swing_td_ns": 1e9 * td,
    }


def swing(folder, header, netlist, vin_fs=SWING_VIN_FS):
    scale = full_scale()
    unused = {name: model.design_timing()[name] for name in ("comp_delay_s", "comp_noise_v", "noise_in_vrms")}
    blockruns.replay_runs(folder / "blocks", header, netlist, unused)
    params = model.read_params(folder / "blocks" / "params.txt")
    bits, td, transistor, statistics = transistor_swing(folder, header, netlist, vin_fs)
    figures = replay_figures(params, bits, td, transistor, vin_fs, scale)
    figures.update({f"swing_{name}": value for name, value in statistics.items()})
    return figures


def design_elements(params):
    """The parameters with the first integrator's R and C at their drawn design values instead of the corner's."""
    _, derived = coefficients.design()
    e = coefficients.drawn(derived)
    return model.changed(params, r1_ohm=e.r1, rdac1_ohm=e.rdac1, c1_f=e.c1, r2_ohm=e.r2)


def replay_again(folder, rout_zero=False, design_rc=False, vin_fs=SWING_VIN_FS):
    """The swing figures of a finished model_swing run folder, replayed with changed parameters."""
    scale = full_scale()
    params = model.read_params(folder / "blocks" / "params.txt")
    if rout_zero:
        params = model.changed(params, ota1_rout_ohm=0.0)
    if design_rc:
        params = design_elements(params)
    bits, td, transistor = read_transistor_run(folder / "modulator_dc")
    return replay_figures(params, bits, td, transistor, vin_fs, scale)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.modelbench",
                                     description="model benches: block runs at the corner, then the behavioural model")
    parser.add_argument("bench", choices=("sndr", "tone", "swing", "replay"))
    parser.add_argument("--dir", help="replay: a finished model_swing run folder")
    parser.add_argument("--rout-zero", action="store_true", help="replay: OTA1 output resistance set to zero")
    parser.add_argument("--design-rc", action="store_true", help="replay: design R1, Rdac1, C1 and R2")
    args = parser.parse_args(argv)
    if (args.bench == "replay") != (args.dir is not None):
        parser.error("--dir goes with replay, and only with it")

    try:
        if args.bench == "replay":
            figures = replay_again(Path(args.dir), args.rout_zero, args.design_rc)
        else:
            header, netlist, folder = environment()
            figures = {"sndr": sndr, "tone": tone, "swing": swing}[args.bench](folder, header, netlist)
    except (blockruns.RunError, model.ModelError, measure.DataError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    measure.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
