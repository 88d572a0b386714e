import math

import numpy as np
import pytest

from jessdm import blockruns, measure

NETLIST = """* cells
.subckt ota1 vinp vinn voutp voutn vcm ibias vdd vss
.ends ota1
.subckt rcdac1 vinp vinn vgp vgn voutp voutn vrefp vrefn d db vdd vss
.ends rcdac1
"""


@pytest.fixture
def project(tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice/ota1.sp").write_text(".subckt ota1 a b\n.ends\n")
    (tmp_path / "spice/rcdac1.sp").write_text(".subckt rcdac1 a b\n.ends\n")
    (tmp_path / "spice/integrator1.sp").write_text(
        ".subckt integrator1 a b\nxota1 a b ota1\n.ends\n.include spice/rcdac1.sp\n.include benches/servo.sp\n")
    (tmp_path / "benches/servo.sp").write_text(".subckt servo a b\n.ends\n")
    (tmp_path / "header.spice").write_text("* tt\n.param vdd=1.2\n")
    (tmp_path / "cells.spice").write_text(NETLIST)
    return tmp_path


def prepare(project, text):
    deck = project / "benches/deck.sp"
    deck.write_text(text)
    return blockruns.prepare_deck(deck, project, project / "header.spice", project / "cells.spice").splitlines()


def test_deck_keeps_title_and_includes_header_and_cells_first(project):
    lines = prepare(project, "my title\n.include spice/ota1.sp\nv1 a 0 1\n.end\n")
    assert lines[0] == "my title"
    assert lines[1] == f".include {project / 'header.spice'}"
    assert lines[2] == f".include {project / 'cells.spice'}"
    assert lines[3:] == ["v1 a 0 1", ".end"]


def test_deck_inlines_parents_and_nested_includes(project):
    lines = prepare(project, "title\n.include spice/integrator1.sp\n.end\n")
    assert ".subckt integrator1 a b" in lines
    assert ".subckt servo a b" in lines
    assert not any("rcdac1" in line and "include" in line for line in lines)
    assert ".subckt rcdac1 a b" not in lines


def test_deck_keeps_a_leaf_the_netlist_lacks(project):
    (project / "spice/bias.sp").write_text(".subckt bias a\n.ends\n")
    lines = prepare(project, "title\n.include spice/bias.sp\n.end\n")
    assert ".subckt bias a" in lines


def test_deck_root_is_the_projects(project):
    lines = prepare(project, "title\nshell python3 $ROOT/jessdm/cputime.py\n.end\n")
    assert f"shell python3 {project.resolve()}/jessdm/cputime.py" in lines


def test_deck_parameter_is_set(project):
    deck = project / "benches/deck.sp"
    deck.write_text("title\n.param vin_fs=0\n.param period=156.25n\n.end\n")
    lines = blockruns.prepare_deck(deck, project, project / "header.spice", project / "cells.spice",
                                   {"vin_fs": -0.5}).splitlines()
    assert ".param vin_fs=-0.5" in lines
    assert ".param vin_fs=0" not in lines
    assert ".param period=156.25n" in lines


def test_deck_parameter_it_lacks_fails(project):
    deck = project / "benches/deck.sp"
    deck.write_text("title\n.param period=156.25n\n.end\n")
    with pytest.raises(blockruns.RunError, match="vin_fs"):
        blockruns.prepare_deck(deck, project, project / "header.spice", project / "cells.spice", {"vin_fs": 0.5})


def test_missing_include_fails(project):
    with pytest.raises(blockruns.RunError, match="nowhere.sp"):
        prepare(project, "title\n.include benches/nowhere.sp\n.end\n")


def tanh_sweep(points=241, scale=0.2, gain=3e-6, offset=0.0):
    vsum = np.linspace(-0.3, 0.3, points)
    return vsum, gain * scale * np.tanh(vsum / scale) + offset


def test_curve_of_a_tanh_pair():
    vsum, iout = tanh_sweep(offset=2e-7)
    curve = blockruns.input_curve(vsum, iout)
    assert curve == pytest.approx(0.2 * np.tanh(vsum / 0.2), rel=5e-4, abs=1e-6)
    assert curve[-1] == pytest.approx(0.2 * math.tanh(1.5), rel=1e-3)


def test_curve_of_an_inverted_stage_has_the_same_sign():
    vsum, iout = tanh_sweep()
    assert blockruns.input_curve(vsum, -iout) == pytest.approx(blockruns.input_curve(vsum, iout))


@pytest.mark.parametrize("change", ["short", "narrow", "falling", "nan"])
def test_bad_sweep_fails(change):
    vsum, iout = tanh_sweep()
    if change == "short":
        vsum, iout = vsum[100:140], iout[100:140]
    elif change == "narrow":
        vsum, iout = 0.5 * vsum, iout
    elif change == "falling":
        vsum, iout = vsum[::-1], iout[::-1]
    else:
        iout[10] = np.nan
    with pytest.raises(measure.DataError):
        blockruns.input_curve(vsum, iout)


@pytest.mark.parametrize("text", ["", " v-sweep vsum iout\n0 0 0\n0.1 0.1 oops\n", " v-sweep vsum iout\n0 0\n1 1\n"])
def test_garbled_or_empty_sweep_file_fails(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(measure.DataError):
        measure.read_table(path, ("vsum", "iout"))


def full_params(folder):
    params = {name: 1.0 for name in blockruns.PARAMETERS}
    for name in blockruns.CURVES:
        (folder / f"{name}.txt").write_text("0 0\n")
        params[name] = f"{name}.txt"
    return params


def test_params_written_once_each(tmp_path):
    params = full_params(tmp_path)
    params["vdac1_one_v"] = -0.9977
    blockruns.write_params(tmp_path / "params.txt", params, ["corner tt"])
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert lines[0] == "# corner tt"
    assert "vdac1_one_v = -0.9977" in lines
    assert "ota1_curve = ota1_curve.txt" in lines
    assert len(lines) == 1 + len(blockruns.PARAMETERS)


@pytest.mark.parametrize("value", [math.nan, math.inf, None, "three"])
def test_params_refuse_bad_values(tmp_path, value):
    params = full_params(tmp_path)
    params["rh_ohm"] = value
    with pytest.raises(blockruns.RunError, match="rh_ohm"):
        blockruns.write_params(tmp_path / "params.txt", params)


def test_params_refuse_missing_unknown_or_absent_curve(tmp_path):
    params = full_params(tmp_path)
    del params["td_s"]
    with pytest.raises(blockruns.RunError, match="td_s"):
        blockruns.write_params(tmp_path / "params.txt", params)
    params = full_params(tmp_path)
    params["td_ns"] = 4.0
    with pytest.raises(blockruns.RunError, match="td_ns"):
        blockruns.write_params(tmp_path / "params.txt", params)
    params = full_params(tmp_path)
    (tmp_path / "ota2_curve.txt").unlink()
    with pytest.raises(blockruns.RunError, match="ota2_curve"):
        blockruns.write_params(tmp_path / "params.txt", params)


def synthetic_step(rout, step=20e-6, capacitor=25e-12, edge=200e-9):
    """x and the capacitor current of an integrator whose OTA has output resistance rout."""
    time = np.linspace(0, 240e-9, 4801)
    after = time >= edge
    current = np.where(after, step, 0.0)
    x = np.where(after, step * (time - edge) / capacitor - rout * step, 0.0)
    drive = np.where(after, 0.0, 1.2)
    return time, drive, x, current


@pytest.mark.parametrize("rout", [2500.0, 6100.0])
def test_step_resistance_of_a_known_step(rout):
    time, drive, x, current = synthetic_step(rout)
    edge = blockruns.drive_edge(time, drive)
    assert edge == pytest.approx(200e-9, abs=0.1e-9)
    assert blockruns.step_resistance(time, x, current, edge) == pytest.approx(rout, rel=0.01)


def test_step_resistance_sign_and_missing_step():
    time, drive, x, current = synthetic_step(2500.0)
    assert blockruns.step_resistance(time, -x, current, 200e-9) < 0
    with pytest.raises(measure.DataError):
        blockruns.step_resistance(time, x, 0 * current, 200e-9)
    with pytest.raises(measure.DataError):
        blockruns.step_resistance(time[:4500], x[:4500], current[:4500], 200e-9)


def test_hrz_start_and_dac_edge():
    period = blockruns.PERIOD
    time = np.linspace(0, 4 * period, 40001)
    phase = time / period % 1
    clk = np.where(phase < 0.5, 1.2, 0.0)
    hp = np.where((phase >= 0.5 + 0.03) & (time < 2 * period), 1.2, 0.0)
    hn = np.where((phase >= 0.5 + 0.03) & (time >= 2 * period), 1.2, 0.0)
    assert blockruns.hrz_start(time, clk, hp, hn) == pytest.approx(0.53 * period, abs=period / 1000)

    ramp = np.clip((time - period) / 1e-9, 0, 1) - np.clip((time - 3 * period) / 1e-9, 0, 1)
    assert blockruns.transition_time(time, (1.2 * ramp,)) == pytest.approx(0.8e-9, rel=0.05)


def test_figures_from_a_log():
    figures = blockruns.read_figures("gain320k            =  1.0e+01\ngbw_mhz = 3.18\nhrz_width_ns = 78.1\nhrz_width_ns = 78.2\n"
                                     "dc_gain_db = nan\nNote: done\n")
    assert blockruns.figure(figures, "deck", "gbw_mhz") == 3.18
    for name in ("hrz_width_ns", "dc_gain_db", "pm_deg"):
        with pytest.raises(blockruns.RunError, match=name):
            blockruns.figure(figures, "deck", name)


def test_params_refuse_a_negative_resistance_but_not_a_dac_level(tmp_path):
    params = full_params(tmp_path)
    params["vh_zero_v"] = -1.0
    blockruns.write_params(tmp_path / "params.txt", params)
    params["rdac2_ohm"] = -280e3
    with pytest.raises(blockruns.RunError, match="rdac2_ohm"):
        blockruns.write_params(tmp_path / "params.txt", params)


@pytest.mark.parametrize("log, status", [("Error: no such vector gain\ngbw_mhz = 3.2\n", 0), ("gbw_mhz = 3.2\n", 1)])
def test_failed_simulation_names_the_deck(project, monkeypatch, log, status):
    init = project / "pdk/ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    init.parent.mkdir(parents=True)
    init.write_text("* kit\n")
    (project / "benches/deck.sp").write_text("title\n.end\n")
    monkeypatch.setenv("PDK_ROOT", str(project / "pdk"))
    monkeypatch.setitem(blockruns.DECKS, "probe", "benches/deck.sp")

    class Finished:
        returncode = status

    def fake_ngspice(command, cwd, env, stdout, stderr):
        assert env["PDK"] == "ihp-sg13g2"
        stdout.write(log)
        return Finished()

    monkeypatch.setattr(blockruns.subprocess, "run", fake_ngspice)
    with pytest.raises(blockruns.RunError, match="benches/deck.sp"):
        blockruns.run_deck("probe", project / "out", project / "header.spice", project / "cells.spice", project)


def synthetic_dac(rise_delay, fall_delay, ramp=0.5e-9, cycles=12):
    period = blockruns.PERIOD
    time = np.arange(0, cycles * period, 0.02e-9)
    clk = ((time % period) < period / 2).astype(float) * 1.2
    clk[time < 10e-9] = 0.0
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1, 1, 0]
    d = np.zeros_like(time)
    current = np.full_like(time, 10e-6)
    for index in range(1, cycles):
        edge = index * period
        d[time >= edge + 3e-9] = 1.2 * bits[index]
        if bits[index] != bits[index - 1]:
            start = edge + (rise_delay if bits[index] else fall_delay) - ramp / 2
            target = -10e-6 if bits[index] else 10e-6
            share = np.clip((time - start) / ramp, 0, 1)
            current = np.where(time >= start, current[np.searchsorted(time, start) - 1] * (1 - share) + target * share,
                               current)
    return time, clk, d, current


def test_charge_delays_read_each_direction():
    time, clk, d, current = synthetic_dac(4.3e-9, 3.9e-9)
    rising, falling = measure.charge_delays(time, clk, d, current, blockruns.PERIOD)
    assert rising == pytest.approx(4.3e-9, abs=0.03e-9)
    assert falling == pytest.approx(3.9e-9, abs=0.03e-9)
    time, clk, d, current = synthetic_dac(3.9e-9, 4.3e-9)
    rising, falling = measure.charge_delays(time, clk, d, current, blockruns.PERIOD)
    assert rising == pytest.approx(3.9e-9, abs=0.03e-9)
    assert falling == pytest.approx(4.3e-9, abs=0.03e-9)


def test_charge_delays_need_a_changing_current():
    time, clk, d, current = synthetic_dac(4e-9, 4e-9)
    with pytest.raises(measure.DataError, match="does not change"):
        measure.charge_delays(time, clk, d, np.full_like(time, 1e-6), blockruns.PERIOD)


def test_params_take_zero_only_where_named(tmp_path):
    params = full_params(tmp_path)
    params["comp_noise_v"] = 0.0
    with pytest.raises(blockruns.RunError, match="comp_noise_v"):
        blockruns.write_params(tmp_path / "params.txt", params)
    blockruns.write_params(tmp_path / "params.txt", params, zero=("comp_noise_v",))
    assert "comp_noise_v = 0" in (tmp_path / "params.txt").read_text().splitlines()
    params["comp_noise_v"] = -1e-3
    with pytest.raises(blockruns.RunError, match="comp_noise_v"):
        blockruns.write_params(tmp_path / "params.txt", params, zero=("comp_noise_v",))


def fake_groups(monkeypatch, tmp_path, design):
    params = full_params(tmp_path)
    ran = []

    def group(names):
        def parameters(run, out):
            ran.append(names[0])
            return {name: params[name] for name in names}
        return parameters

    run_names = [name for name in blockruns.PARAMETERS if name not in design]
    monkeypatch.setattr(blockruns, "loop_parameters", group(run_names[:4]))
    monkeypatch.setattr(blockruns, "curve_parameters", group(run_names[4:8]))
    monkeypatch.setattr(blockruns, "step_parameters", group(run_names[8:10]))
    monkeypatch.setattr(blockruns, "element_parameters", lambda run, out: (group(run_names[10:])(run, out), ["note"]))
    for name in ("noise_parameters", "timing_parameters", "comparator_parameters"):
        monkeypatch.setattr(blockruns, name, lambda run, out: pytest.fail("a deck outside the integrators ran"))
    return ran


def test_integrator_runs_take_the_rest_from_design(monkeypatch, tmp_path):
    design = {"td_s": 4e-9, "hrz_start_s": 82.125e-9, "hrz_width_s": 78.125e-9, "dac_edge_s": 0.0, "dac_skew_s": 0.0,
              "comp_delay_s": 0.0, "comp_noise_v": 0.0, "noise_in_vrms": 0.0}
    ran = fake_groups(monkeypatch, tmp_path, design)
    params = blockruns.integrator_runs(tmp_path, "header", "netlist", design)
    assert len(ran) == 4
    assert {name: params[name] for name in design} == design
    lines = (tmp_path / "params.txt").read_text().splitlines()
    assert "# note" in lines
    assert "# design values, no block run: " + ", ".join(sorted(design)) in lines
    assert "td_s = 4e-09" in lines and "noise_in_vrms = 0" in lines


def test_integrator_runs_refuse_design_values_for_measured_parameters(monkeypatch, tmp_path):
    design = {"td_s": 4e-9, "hrz_start_s": 82.125e-9, "hrz_width_s": 78.125e-9, "dac_edge_s": 0.0, "dac_skew_s": 0.0,
              "comp_delay_s": 0.0, "comp_noise_v": 0.0, "noise_in_vrms": 0.0}
    fake_groups(monkeypatch, tmp_path, design)
    with pytest.raises(blockruns.RunError, match="rh_ohm"):
        blockruns.integrator_runs(tmp_path, "header", "netlist", {**design, "rh_ohm": 328.3e3})


def test_replay_runs_leave_out_the_comparator_and_the_noise(monkeypatch, tmp_path):
    params = full_params(tmp_path)
    unused = {"comp_delay_s": 0.0, "comp_noise_v": 0.0, "noise_in_vrms": 0.0}
    timing = ("td_s", "hrz_start_s", "hrz_width_s", "dac_edge_s", "dac_skew_s")
    ran = []

    def group(label, names):
        def parameters(run, out):
            ran.append(label)
            return {name: params[name] for name in names}
        return parameters

    measured = [name for name in blockruns.PARAMETERS if name not in unused and name not in timing]
    monkeypatch.setattr(blockruns, "loop_parameters", group("loop", measured[:4]))
    monkeypatch.setattr(blockruns, "curve_parameters", group("curve", measured[4:8]))
    monkeypatch.setattr(blockruns, "step_parameters", group("step", measured[8:10]))
    monkeypatch.setattr(blockruns, "element_parameters", group("elements", measured[10:]))
    monkeypatch.setattr(blockruns, "timing_parameters", group("timing", timing))
    for name in ("noise_parameters", "comparator_parameters"):
        monkeypatch.setattr(blockruns, name, lambda run, out: pytest.fail("a deck that the replay never reads ran"))

    written = blockruns.replay_runs(tmp_path, "header", "netlist", unused)
    assert sorted(ran) == ["curve", "elements", "loop", "step", "timing"]
    assert {name: written[name] for name in timing} == {name: params[name] for name in timing}
    assert "comp_noise_v = 0" in (tmp_path / "params.txt").read_text().splitlines()
