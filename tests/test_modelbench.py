from jessdm import modelbench


def test_bench_without_signoff_environment_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert modelbench.main(["sndr"]) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_full_scale_follows_the_references(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VREFP", "1.0")
    monkeypatch.setenv("SIGNOFF_VREFN", "0.2")
    assert abs(modelbench.full_scale() - 0.8) < 1e-12


def test_design_elements_replace_the_first_integrator_only():
    from pathlib import Path
    from jessdm import model
    params = model.read_params(Path(__file__).parent / "cases/model_params.txt")
    corner = model.changed(params, r1_ohm=111e3, c1_f=27e-12, rdac2_ohm=300e3)
    design = modelbench.design_elements(corner).values
    assert abs(design["r1_ohm"] - 100e3) < 1e3
    assert abs(design["c1_f"] - 25e-12) < 1e-15
    assert design["rdac2_ohm"] == 300e3
