import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from jessdm import model, spectrum

CASES = Path(__file__).parent / "cases"
PARAMS = CASES / "model_params.txt"
PERIOD = model.PERIOD
STEP = PERIOD / 128


@pytest.fixture(scope="module", autouse=True)
def built():
    model.build()


@pytest.fixture
def folder(tmp_path):
    for name in ("model_params.txt", "ota1_curve.txt", "ota2_curve.txt"):
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def quiet():
    return model.changed(model.read_params(PARAMS), noise_in_vrms=0.0, comp_noise_v=0.0)


def inband_rms(bits):
    # one-sided power of the hann-windowed record over the bins of the band, less the dc bins
    length = len(bits)
    weights = spectrum.window(length)
    power = np.abs(np.fft.rfft(weights * (bits - np.mean(bits)))) ** 2 * 2 / (length * np.sum(weights ** 2))
    band = int(spectrum.BAND * length / model.coefficients.FS)
    return float(np.sqrt(np.sum(power[spectrum.DC_BINS:band + 1])))


# parameter file

def test_reads_the_test_parameters():
    params = model.read_params(PARAMS)
    assert params.values["r2_ohm"] == 60.1e3
    assert params.values["vh_one_v"] == 1.0
    assert params.curves["ota1_curve"].shape == (81, 2)


@pytest.mark.parametrize("old, new, message", [
    ("rh_ohm = 328.3e3\n", "", "missing rh_ohm"),
    ("c2_f = 6.25e-12", "c2_f = 6.25p", "not a number"),
    ("c2_f = 6.25e-12", "c2_f 6.25e-12", "not 'name = value'"),
    ("c2_f = 6.25e-12", "c2_f = 6.25e-12 6.25e-12", "not 'name = value'"),
    ("c2_f = 6.25e-12", "c2_f = 6.25e-12\nc2_f = 6.25e-12", "given twice"),
    ("c2_f = 6.25e-12", "c2_f = 6.25e-12\nc3_f = 1e-12", "unknown name"),
    ("r1_ohm = 100e3", "r1_ohm = -100e3", "out of range"),
    ("ota2_curve = ota2_curve.txt", "ota2_curve = ota3_curve.txt", "no such curve file"),
])
def test_bad_parameter_file_fails(folder, old, new, message):
    path = folder / "model_params.txt"
    edit(path, old, new)
    with pytest.raises(model.ModelError, match=message):
        model.read_params(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no such parameter file"):
        model.read_params(tmp_path / "params.txt")


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:30], "rows, at least 41"),
    (lambda lines: lines[:40] + [lines[39]] + lines[41:], "increase strictly"),
    (lambda lines: [line for line in lines if float(line.split()[0]) < 0.2], "at least -0.25 to 0.25"),
    (lambda lines: lines[:40] + ["+0.000 0.0 0.0"] + lines[41:], "2 expected"),
    (lambda lines: lines[:40] + ["+0.000 nan"] + lines[41:], "not finite"),
    (lambda lines: lines[:40] + ["+0.000 zero"] + lines[41:], "not a number"),
    (lambda lines: [f"{line.split()[0]} {-float(line.split()[1])}" for line in lines], "slope"),
    (lambda lines: [f"{line.split()[0]} {2 * float(line.split()[1])}" for line in lines], "slope"),
])
def test_bad_curve_fails(folder, change, message):
    path = folder / "ota1_curve.txt"
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    path.write_text("\n".join(change(lines)) + "\n")
    with pytest.raises(model.ModelError, match=message):
        model.read_params(folder / "model_params.txt")


def test_truncated_run_file_fails(tmp_path):
    run = tmp_path / "run.txt"
    run.write_text("ota1_gbw_hz 3.2e6\nr1_ohm 1e5\n")
    result = subprocess.run([str(model.BINARY), str(run), str(tmp_path / "bits.txt")], capture_output=True,
                            text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_command_fails_on_missing_parameters(tmp_path, capsys):
    assert model.main(["tone", "--params", str(tmp_path / "params.txt"), "--dbfs", "-6"]) == 1
    assert "no such parameter file" in capsys.readouterr().err


# known answers

def test_dc_input_sets_density_of_ones():
    result = model.simulate(model.read_params(PARAMS), 256 + 4096, dc_v=0.5 * model.FULL_SCALE)
    assert np.mean(result.bits[256:]) == pytest.approx(0.75, abs=0.01)


@pytest.mark.parametrize("one, zero, rout", [(0.5, -0.5, 2500.0), (-0.5, 0.5, 2500.0), (0.5, -0.5, 0.0)])
def test_dac_edge_steps_x1_by_rout_times_current(one, zero, rout):
    # a step of +-10 uA into the first summing node at td after clk 10
    params = model.changed(quiet(), vdac1_one_v=one, vdac1_zero_v=zero, ota1_rout_ohm=rout, dac_edge_s=0.0)
    values = params.values
    bits = np.r_[np.zeros(10, dtype=int), np.ones(10, dtype=int)]
    trace = model.simulate(params, len(bits), replay=bits, window=(9, 11), trace=True).trace
    edge = 10 * PERIOD + values["td_s"]

    # the summing node rises with x1, which takes rout (1/r1 + 1/rdac1) of the current step back
    current = (one - zero) / values["rdac1_ohm"]
    expected = rout * current / (1 + rout * (1 / values["r1_ohm"] + 1 / values["rdac1_ohm"]))

    # ramps either side extrapolated to the edge, after the fast settling
    time, x1 = trace["time"], trace["x1"]
    before = (time < edge - STEP) & (time > edge - 8 * STEP)
    after = (time > edge + 8 * STEP) & (time < edge + 20 * STEP)
    jump = np.polyval(np.polyfit(time[after], x1[after], 1), edge) - \
        np.polyval(np.polyfit(time[before], x1[before], 1), edge)
    assert jump == pytest.approx(expected, abs=1e-3)
    if rout:
        assert abs(current) == pytest.approx(10e-6) and abs(expected) > 0.023


def test_ideal_loop_reads_reference_sndr():
    figures = model.tone(model.ideal_params(), model.IDEAL_DBFS)
    assert figures["sndr_db"] == pytest.approx(model.IDEAL_REFERENCE_DB, abs=1.5)


def test_lower_gbw_lowers_sndr():
    params = model.read_params(PARAMS)
    nominal = model.tone(params, -6.0)["sndr_db"]
    slow = model.tone(model.gbw_scaled(params, 0.6), -6.0)["sndr_db"]
    assert slow < nominal - 1.0


@pytest.mark.parametrize("noise_vrms", [1e-3, 2e-3])
def test_input_noise_shows_in_band(noise_vrms):
    params = model.changed(model.read_params(PARAMS), noise_in_vrms=noise_vrms)
    bits = 2.0 * model.simulate(params, 256 + 8192).bits[256:] - 1
    assert inband_rms(bits) == pytest.approx(noise_vrms, rel=0.25)


def test_no_input_noise_leaves_quantisation_only():
    bits = 2.0 * model.simulate(model.changed(model.read_params(PARAMS), noise_in_vrms=0.0), 256 + 8192).bits[256:] - 1
    assert inband_rms(bits) < 0.3e-3


def test_replay_of_own_bits_gives_closed_loop_swing():
    params = quiet()
    closed = model.simulate(params, 3000, dc_v=0.5, window=(500, 3000))
    replayed = model.replay_peak(params, closed.bits, 0.5, 500, 3000)
    assert replayed == pytest.approx(closed.x1_peak_v, rel=0.03)


def test_replay_servo_holds_x1_against_dac_imbalance():
    # without the servo, 2 mV on one dac1 level drives the peak past 0.3 V over these cycles
    params = quiet()
    closed = model.simulate(params, 8000, dc_v=0.5, window=(500, 8000))
    replayed = model.replay_peak(model.changed(params, vdac1_zero_v=1.002), closed.bits, 0.5, 500, 8000)
    assert replayed == pytest.approx(closed.x1_peak_v, rel=0.08)


def test_replay_window_outside_bits_fails():
    with pytest.raises(model.ModelError, match="do not lie within"):
        model.replay_peak(quiet(), np.zeros(100, dtype=int), 0.0, 50, 200)


def test_tone_writes_its_counted_bits(tmp_path):
    path = tmp_path / "bits.txt"
    figures = model.tone(model.read_params(PARAMS), -6, tone_bin=3, counted=1024, settle=64,
                         bits_path=path, comment="test")
    assert path.read_text().startswith("# test\n# bits 1024 tone_bin 3\n")
    record = spectrum.read_bitstream(path)
    assert len(record.bits) == 1024 and record.tone_bin == 3
    assert abs(spectrum.analyse(record.bits, tone_bin=3).sndr_db - figures["sndr_db"]) < 1e-9


def test_dac_skew_adds_second_harmonic():
    params = model.changed(model.read_params(PARAMS), noise_in_vrms=0.0, comp_noise_v=0.0)
    even = model.tone(model.changed(params, dac_skew_s=0.0), -6, tone_bin=5, counted=4096)
    skewed = model.tone(model.changed(params, dac_skew_s=0.3e-9), -6, tone_bin=5, counted=4096)
    assert skewed["hd2_dbc"] > even["hd2_dbc"] + 10
    assert skewed["sndr_db"] < even["sndr_db"]


# averaging and the peak search

def test_mean_averages_noise_as_power():
    runs = [{"signal_dbfs": -6.0, "sndr_db": sndr, "hd2_dbc": -80.0, "hd3_dbc": hd3, "noise_dbfs": -70.0}
            for sndr, hd3 in ((60.0, -90.0), (66.0, -84.0))]
    summary = model.mean(runs)
    expected = -6.0 - 10 * np.log10(0.5 * (10 ** -6.6 + 10 ** -7.2))
    assert summary["sndr_db"] == pytest.approx((expected, 60.0, 66.0))
    assert summary["hd3_dbc"][0] == pytest.approx(10 * np.log10(0.5 * (1e-9 + 10 ** -8.4)))
    assert model.spread(summary) == pytest.approx(6.0)


def fake_table(sndr):
    return {point: {"sndr_db": (value, value - 0.5, value + 0.5)} for point, value in sndr.items()}


def test_worst_peak_is_the_lowest_of_the_tones_best():
    table = fake_table({(13, -6): 67.0, (13, -3): 68.0, (75, -6): 66.5, (75, -3): 66.0})
    assert model.peaks(table) == {13: -3, 75: -6}
    assert model.worst_peak(table) == (75, -6, 66.5)


def test_sweep_holds_every_tone_and_amplitude(tmp_path):
    tables = {"sndr": fake_table({(13, -6): 67.0, (75, -6): 66.5, (75, -3): 66.0}),
              "sndr_nocurve": fake_table({(75, -3): 66.2})}
    path = tmp_path / "sweep.txt"
    model.write_sweep(path, tables, "test")
    lines = path.read_text().splitlines()
    assert lines[:2] == ["# test", "tone_bin amplitude_dbfs sndr_db sndr_spread_db sndr_nocurve_db sndr_nocurve_spread_db"]
    assert lines[2:] == ["13 -6 67.00 1.00 nan nan", "75 -6 66.50 1.00 nan nan", "75 -3 66.00 1.00 66.20 1.00"]


def test_compare_runs_the_transistor_tone_without_noise():
    figures = model.compare(model.read_params(PARAMS))
    assert figures["runs"] >= 8
    for name in ("sndr_db", "hd2_dbc", "hd3_dbc", "noise_dbfs"):
        stem, unit = name.rsplit("_", 1)
        assert figures[f"{stem}_min_{unit}"] <= figures[name] <= figures[f"{stem}_max_{unit}"]
    assert figures["noise_dbfs"] < -6.02 - figures["sndr_db"]


def test_override_sets_and_scales_named_parameters():
    params = model.read_params(PARAMS)
    changed = model.override(params, ["comp_noise_v=0"], ["c1_f=1.1"])
    assert changed.values["comp_noise_v"] == 0.0
    assert changed.values["c1_f"] == pytest.approx(1.1 * params.values["c1_f"])
    assert changed.values["r1_ohm"] == params.values["r1_ohm"]


@pytest.mark.parametrize("pair", ["nosuch=1", "c1_f", "c1_f=big", "ota1_curve=2"])
def test_override_refuses_what_is_no_numeric_parameter(pair):
    with pytest.raises(model.ModelError):
        model.override(model.read_params(PARAMS), [pair], [])


def test_mean_leaves_out_a_harmonic_above_the_band():
    runs = [{"signal_dbfs": -6.0, "sndr_db": 60.0, "hd2_dbc": -80.0, "noise_dbfs": -70.0}] * 2
    summary = model.mean(runs)
    assert "hd3_dbc" not in summary
    assert summary["hd2_dbc"][0] == pytest.approx(-80.0)


# several runs in one process

def test_output_of_several_runs_is_read_by_run():
    text = "run = 1\ncycles = 10\nx1_peak_v = 0.2\nx2_peak_v = 0.1\nrun = 0\ncycles = 20\nx1_peak_v = 0.3\nx2_peak_v = 0.4\n"
    runs = model.read_output(text, 2)
    assert runs[0] == {"cycles": 20.0, "x1_peak_v": 0.3, "x2_peak_v": 0.4}
    assert runs[1]["x2_peak_v"] == 0.1


@pytest.mark.parametrize("text, message", [
    ("run = 0\ncycles = 10\nx1_peak_v = 0.2\nx2_peak_v = 0.1\n", "nothing for run 1"),
    ("run = 0\ncycles = 10\nx1_peak_v = 0.2\nrun = 1\ncycles = 10\nx1_peak_v = 0.2\nx2_peak_v = 0.1\n", "no x2_peak_v"),
    ("run = 0\nrun = 0\n", "run 0 for 2 runs"),
    ("run = 2\n", "run 2 for 2 runs"),
    ("run = 0.5\n", "run 0.5"),
    ("run = nan\n", "run nan"),
    ("run = inf\n", "run inf"),
    ("cycles = 10\nrun = 0\n", "before any run"),
    ("run = 0\ncycles: 10\n", "printed 'cycles: 10'"),
    ("run = 0\ncycles = ten\n", "printed 'cycles = ten'"),
    ("", "nothing for run 0"),
])
def test_garbled_output_of_several_runs_fails(text, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_output(text, 2)


def test_batches_keep_a_seed_to_its_groups():
    seeds = [1, 1, None, 2, 1, None, 2]
    split = model.batches(seeds, workers=2, width=2)
    assert split == [[0, 1, 3, 6], [4, 2, 5]]
    assert sorted(sum(split, [])) == list(range(len(seeds)))
    assert model.batches([None] * 3, workers=4, width=2) == [[0, 1], [2]]


def test_runs_side_by_side_match_runs_alone():
    params = model.read_params(PARAMS)
    quiet = model.changed(params, noise_in_vrms=0.0)
    jobs = [{"params": params, "dbfs": -6, "tone_bin": 3, "counted": 1024, "settle": 64, "seed": seed}
            for seed in (1, 2, 1, 3, 2)]
    jobs.append({"params": quiet, "dbfs": -3, "tone_bin": 5, "counted": 1024, "settle": 70})
    together = model.tones(jobs)
    for job, figures in zip(jobs, together):
        alone = model.tone(**job)
        assert figures["sndr_db"] == alone["sndr_db"] and figures["x1_peak_v"] == alone["x1_peak_v"]
    assert together[0]["sndr_db"] == together[2]["sndr_db"] != together[1]["sndr_db"]
    assert model.lanes() >= 1


def test_design_timing_follows_the_derived_loop_delay():
    values = model.design_timing()
    assert values["td_s"] == pytest.approx(4e-9)
    assert values["hrz_start_s"] == pytest.approx(4e-9 + PERIOD / 2)
    assert values["hrz_width_s"] == pytest.approx(PERIOD / 2)
    assert values["comp_noise_v"] == values["noise_in_vrms"] == values["dac_skew_s"] == 0.0


def test_settled_figures_name_mean_and_range():
    summary = {"sndr_db": (67.0, 66.0, 68.5), "hd2_dbc": (-90.0, -95.0, -85.0), "signal_dbfs": (-6.0, -6.0, -6.0)}
    figures = model.settled_figures(summary, 4)
    assert figures == {"runs": 4, "sndr_db": 67.0, "sndr_min_db": 66.0, "sndr_max_db": 68.5,
                       "hd2_dbc": -90.0, "hd2_min_dbc": -95.0, "hd2_max_dbc": -85.0}


def test_bit_file_is_read_exactly(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0\n1\n1\n")
    assert list(model.read_bits(path, 3)) == [0, 1, 1]
    for text in ("0\n1\n", "0\n1\n1\n0\n", "0\n2\n1\n", "0\n1 1\n", "0\n1\n1"):
        path.write_text(text)
        with pytest.raises(model.ModelError, match="for 3 cycles"):
            model.read_bits(path, 3)


def test_curve_longer_than_the_model_holds_fails(folder):
    path = folder / "ota1_curve.txt"
    rows = [f"{vs:.6f} {vs:.6f}" for vs in np.linspace(-0.3, 0.3, model.CURVE_POINTS + 1)]
    path.write_text("\n".join(rows) + "\n")
    with pytest.raises(model.ModelError, match=f"at most {model.CURVE_POINTS}"):
        model.read_params(folder / "model_params.txt")
    path.write_text("\n".join(rows[:-1]) + "\n")
    assert len(model.read_params(folder / "model_params.txt").curves["ota1_curve"]) == model.CURVE_POINTS
