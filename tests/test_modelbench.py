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
