from pathlib import Path

import pytest

from jessdm import budget, model

CASES = Path(__file__).parent / "cases"


@pytest.fixture(scope="module")
def params():
    return model.read_params(CASES / "model_params.txt")


def test_each_step_adds_its_own_group(params):
    steps = budget.variants(params)
    assert list(steps) == [step for step, _ in budget.STEPS]
    assert steps["elements"].values["ota1_gbw_hz"] == 3.2e6
    assert steps["elements"].values["r1_ohm"] == params.values["r1_ohm"]
    assert steps["elements"].values["dac_skew_s"] == 0.0
    assert steps["skew"].values["dac_skew_s"] == params.values["dac_skew_s"]
    assert steps["ota"].values["ota1_rout_ohm"] == params.values["ota1_rout_ohm"]
    assert steps["ota"].values["comp_noise_v"] == 0.0
    assert steps["curve"].curves == params.curves
    assert steps["comparator"].values["comp_noise_v"] == params.values["comp_noise_v"]
    assert steps["comparator"].values["noise_in_vrms"] == 0.0
    assert steps["thermal"] is params


def test_quiet_steps_vary_the_settling_and_noisy_steps_the_seed(params):
    steps = budget.variants(params)
    assert budget.runs(steps["curve"], seeds=(1, 2)) == [(1, settle) for settle in budget.SETTLES]
    assert budget.runs(steps["comparator"], seeds=(1, 2)) == [(1, 256), (2, 256)]
    assert len(budget.SETTLES) >= 4 and len(set(budget.SETTLES)) == len(budget.SETTLES)


def test_large_input_noise_shows_in_the_last_step(params):
    # 3 mVrms against a -6 dBFS sine of 0.354 Vrms is 41.4 dB
    loud, spread = budget.step_sndr(model.changed(params, noise_in_vrms=3e-3), seeds=(1, 2))
    assert 39 < loud < 43
    assert 0 <= spread < 2


def test_bad_corner_argument_fails(capsys):
    assert budget.main(["tt"]) == 1
    assert "NAME=PARAMS" in capsys.readouterr().err
