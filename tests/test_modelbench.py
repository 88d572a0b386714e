from pathlib import Path

import pytest

from jessdm import blockruns, model, modelbench


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert modelbench.main(["sndr"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_full_scale_follows_the_references(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFP", "1.0")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.2")
    assert abs(modelbench.full_scale() - 0.8) < 1e-12


@pytest.mark.parametrize("vrefp, vrefn, message", [
    (None, "0.0", "SIGNOFF_VREFP is not set"),
    ("1.0", None, "SIGNOFF_VREFN is not set"),
    ("1.0", "zero", "SIGNOFF_VREFN = 'zero' is not a number"),
    ("nan", "0.0", "not finite"),
    ("0.5", "0.5", "positive full scale"),
])
def test_bench_without_a_full_scale_fails_before_the_block_runs(monkeypatch, tmp_path, capsys, vrefp, vrefn,
                                                                 message):
    for name, value in (("SIGNOFF_VREFP", vrefp), ("SIGNOFF_VREFN", vrefn)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def block_runs(*arguments):
        raise AssertionError("block runs started without a full scale")

    monkeypatch.setattr(blockruns, "block_runs", block_runs)
    assert modelbench.main(["sndr"]) == 1
    assert message in capsys.readouterr().err


def test_design_elements_replace_the_first_integrator_only():
    params = model.read_params(Path(__file__).parent / "cases/model_params.txt")
    corner = model.changed(params, r1_ohm=111e3, c1_f=27e-12, rdac2_ohm=300e3)
    design = modelbench.design_elements(corner).values
    assert abs(design["r1_ohm"] - 100e3) < 1e3
    # C1 is drawn 1.25 times its derived 25 pF
    assert abs(design["c1_f"] - 31.25e-12) < 1e-15
    assert design["rdac2_ohm"] == 300e3


def tone_environment(monkeypatch, tmp_path):
    for name, value in (("SIGNOFF_VREFP", "1.0"), ("SIGNOFF_VREFN", "0.0"), ("SIGNOFF_DIR", str(tmp_path)),
                        ("SIGNOFF_HEADER", str(tmp_path / "header.spice")),
                        ("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))):
        monkeypatch.setenv(name, value)


def test_tone_bench_reads_the_mean_of_its_settlings(monkeypatch, tmp_path, capsys):
    tone_environment(monkeypatch, tmp_path)
    cases = Path(__file__).parent / "cases"

    def integrator_runs(out, header, netlist, design):
        out.mkdir(parents=True)
        for name in ("ota1_curve.txt", "ota2_curve.txt"):
            (out / name).write_text((cases / name).read_text())
        lines = [line for line in (cases / "model_params.txt").read_text().splitlines()
                 if line.split("=")[0].strip() not in design]
        lines += [f"{name} = {value!r}" for name, value in design.items()]
        (out / "params.txt").write_text("\n".join(lines) + "\n")

    monkeypatch.setattr(blockruns, "integrator_runs", integrator_runs)
    assert modelbench.main(["tone"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert figures["runs"] == "4"
    assert float(figures["sndr_min_db"]) <= float(figures["sndr_db"]) <= float(figures["sndr_max_db"])
    assert 64 < float(figures["sndr_db"]) < 72
    params = model.read_params(tmp_path / "blocks" / "params.txt")
    assert params.values["td_s"] == model.design_timing()["td_s"]


def test_tone_bench_fails_when_a_block_run_fails(monkeypatch, tmp_path, capsys):
    tone_environment(monkeypatch, tmp_path)

    def integrator_runs(out, header, netlist, design):
        raise blockruns.RunError("benches/loop_elements.sp: simulation failed")

    monkeypatch.setattr(blockruns, "integrator_runs", integrator_runs)
    assert modelbench.main(["tone"]) == 1
    assert "loop_elements" in capsys.readouterr().err
