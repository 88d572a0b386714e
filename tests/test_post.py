import shutil
from pathlib import Path

import numpy as np
import pytest

from jessdm import post
from records import modulator_record, write_table

CASES = Path(__file__).parent / "cases"


def run_folder(tmp_path, vin_fs=0.5, **record):
    table, _ = modulator_record(vin_fs, **record)
    write_table(tmp_path / "modulator.txt", table)
    shutil.copy(CASES / "run.log", tmp_path)
    return tmp_path


def figures(text):
    out = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        out[name] = float(value)
    return out


@pytest.mark.parametrize("vin_fs", [-0.5, 0.5, 0.75])
def test_modulator_figures(tmp_path, capsys, vin_fs):
    folder = run_folder(tmp_path, vin_fs)
    assert post.main(["modulator", "--dir", str(folder), "--vin-fs", str(vin_fs)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["density"] == pytest.approx((1 + vin_fs) / 2, abs=0.01)
    assert got["density_error"] < 0.01
    assert got["x1_peak_v"] == pytest.approx(0.1, rel=0.01)
    assert got["vsum2_peak_mv"] == pytest.approx(30, rel=0.01)
    assert got["sink_ratio1"] == pytest.approx(1.8, rel=0.02)
    assert got["sink_ratio2"] == pytest.approx(2.5, rel=0.02)
    assert got["power_uw"] == pytest.approx(100, rel=1e-6)
    assert got["td_ns"] == pytest.approx(4, abs=2.5)
    assert (got["cpu_s"], got["analysis_s"]) == (58.4, 61.25)
    assert got["hrz_error_pct"] < 3
    assert (got["timepoints"], got["rejected_timepoints"], got["iterations"]) == (59091, 21119, 294904)
    assert (got["psp_devices"], got["osdi_devices"]) == (192, 239)


def test_modulator_wrong_input_sign_shows(tmp_path, capsys):
    folder = run_folder(tmp_path, 0.5)
    assert post.main(["modulator", "--dir", str(folder), "--vin-fs", "-0.5"]) == 0
    assert figures(capsys.readouterr().out)["density_error"] == pytest.approx(0.5, abs=0.01)


def test_modulator_dead_hrz_shows(tmp_path, capsys):
    folder = run_folder(tmp_path, 0.5, hrz_gain=0.0)
    assert post.main(["modulator", "--dir", str(folder), "--vin-fs", "0.5"]) == 0
    assert figures(capsys.readouterr().out)["hrz_error_pct"] == pytest.approx(100, abs=3)


def test_modulator_input_from_environment(tmp_path, capsys, monkeypatch):
    folder = run_folder(tmp_path, -0.5)
    monkeypatch.setenv("SIGNOFF_VIN_FS", "-0.5")
    assert post.main(["modulator", "--dir", str(folder)]) == 0
    assert figures(capsys.readouterr().out)["density_error"] < 0.01
    monkeypatch.delenv("SIGNOFF_VIN_FS")
    assert post.main(["modulator", "--dir", str(folder)]) == 1
    assert "no DC input" in capsys.readouterr().err


def test_modulator_missing_file(tmp_path, capsys):
    assert post.main(["modulator", "--dir", str(tmp_path), "--vin-fs", "0"]) == 1
    assert "modulator.txt: no such file" in capsys.readouterr().err


def test_modulator_truncated_record(tmp_path, capsys):
    folder = run_folder(tmp_path, 0.5, cycles=150)
    assert post.main(["modulator", "--dir", str(folder), "--vin-fs", "0.5"]) == 1
    assert "clock cycles" in capsys.readouterr().err


def test_modulator_garbled_record(tmp_path, capsys):
    shutil.copy(CASES / "modulator_garbled.txt", tmp_path / "modulator.txt")
    assert post.main(["modulator", "--dir", str(tmp_path), "--vin-fs", "0"]) == 1
    assert "not a number" in capsys.readouterr().err


@pytest.mark.parametrize("missing, message", [("ngspice_cpu_s", "jessdm/cputime.py"),
                                              ("Total analysis time", "'rusage all'"),
                                              ("Accepted timepoints", "'rusage all'"),
                                              ("Transient iterations", "'rusage all'"),
                                              ("Circuit Inventory", "'inventory'")])
def test_modulator_needs_run_statistics(tmp_path, capsys, missing, message):
    folder = run_folder(tmp_path, 0.5)
    log = folder / "run.log"
    log.write_text("".join(line for line in log.read_text().splitlines(keepends=True) if missing not in line))
    assert post.main(["modulator", "--dir", str(folder), "--vin-fs", "0.5"]) == 1
    assert message in capsys.readouterr().err


def test_inventory_without_osdi_devices(tmp_path):
    log = tmp_path / "run.log"
    log.write_text((CASES / "run.log").read_text().replace("PSP103VA: 192\n", "").replace("r3_cmc: 47\n", ""))
    with pytest.raises(post.measure.DataError, match="no OSDI device"):
        post.run_statistics(log)


def test_statistics_read_the_last_run(tmp_path):
    log = tmp_path / "run.log"
    text = (CASES / "run.log").read_text()
    log.write_text(text.replace("Accepted timepoints = 59091", "Accepted timepoints = 10") + text)
    assert post.run_statistics(log)["timepoints"] == 59091


def write_noise(folder, density):
    frequency = np.geomspace(1, 1e6, 121)
    write_table(folder / "noise.txt", {"frequency": frequency, "inoise": density(frequency)})
    signal = 1 / (2 * np.pi * frequency * 2.5e-6)
    amplifier = signal * np.abs(2 + 1j * 2 * np.pi * frequency * 2.5e-6)
    write_table(folder / "gain.txt", {"frequency": frequency, "signal": signal, "amplifier": amplifier})


def test_noise_figures(tmp_path, capsys):
    write_noise(tmp_path, lambda f: 100e-9 * np.sqrt(1 + 2e3 / f))
    assert post.main(["noise", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    low = 100e-9 * np.sqrt(2e3 - 20 + 2e3 * np.log(100))
    high = 100e-9 * np.sqrt(48e3 + 2e3 * np.log(25))
    assert got["noise_low_uvrms"] == pytest.approx(1e6 * low, rel=2e-3)
    assert got["noise_high_uvrms"] == pytest.approx(1e6 * high, rel=2e-3)
    assert got["noise_uvrms"] == pytest.approx(1e6 * np.hypot(low, high), rel=2e-3)
    assert got["noise_gain_10k"] == pytest.approx(abs(2 + 1j * 2 * np.pi * 1e4 * 2.5e-6), rel=1e-3)


def test_noise_truncated(tmp_path, capsys):
    shutil.copy(CASES / "noise_truncated.txt", tmp_path / "noise.txt")
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "fields where the header has" in capsys.readouterr().err


def test_block_noise_needs_no_gain_file(tmp_path, capsys):
    frequency = np.geomspace(1, 1e6, 121)
    write_table(tmp_path / "noise.txt", {"frequency": frequency, "inoise": np.full_like(frequency, 100e-9)})
    assert post.main(["block_noise", "--dir", str(tmp_path)]) == 0
    got = figures(capsys.readouterr().out)
    assert got["noise_uvrms"] == pytest.approx(1e6 * 100e-9 * np.sqrt(50e3 - 20), rel=2e-3)
    assert "noise_gain_10k" not in got


def test_noise_needs_its_gain_file(tmp_path, capsys):
    frequency = np.geomspace(1, 1e6, 121)
    write_table(tmp_path / "noise.txt", {"frequency": frequency, "inoise": np.full_like(frequency, 100e-9)})
    assert post.main(["noise", "--dir", str(tmp_path)]) == 1
    assert "gain.txt" in capsys.readouterr().err
