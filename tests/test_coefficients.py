import math

import pytest

from jessdm import coefficients


# table A.1 of the thesis, at td = 0 and no state scaling
@pytest.mark.parametrize("c, k2, kh, ge1", [
    (0.5, 0.8302, 0.6964, 0.8627),
    (0.1, 0.8500, 0.5787, 0.5569),
    (0.05, 0.8119, 0.4777, 0.3859),
])
def test_table_a1(c, k2, kh, ge1):
    k = coefficients.derive(c)
    assert k.k2 == pytest.approx(k2, abs=6e-5)
    assert k.kh == pytest.approx(kh, abs=6e-5)
    assert k.ge1 == pytest.approx(ge1, abs=6e-5)


def test_loop_delay_alone():
    k = coefficients.derive(1e4, td=0.1)
    assert k.k2 == pytest.approx(0.7875, abs=2e-4)
    assert k.kh == pytest.approx(0.775, abs=2e-4)


def test_scaled_loop_matches_plan():
    k = coefficients.derive(0.5, td=0.0, scale1=0.25, scale2=0.1)
    assert k.kv == pytest.approx(1.040, abs=5e-4)
    assert k.k2 == pytest.approx(0.881, abs=5e-4)
    assert k.kh == pytest.approx(0.749, abs=5e-4)


def test_delay_moves_both_coefficients_up():
    without = coefficients.derive(0.5, td=0.0, scale1=0.25, scale2=0.1)
    with_delay = coefficients.derive(0.5, td=0.03, scale1=0.25, scale2=0.1)
    assert with_delay.k2 > without.k2
    assert with_delay.kh > without.kh


def test_equal_poles_limit_is_continuous():
    tau1, tau2 = coefficients.feedback_delays(2.0, 2.0)
    near1, near2 = coefficients.feedback_delays(2.0, 2.0 * (1 + 1e-6))
    assert tau1 == pytest.approx(near1, rel=1e-5)
    assert tau2 == pytest.approx(near2, rel=1e-5)


def test_design_elements():
    design = coefficients.DESIGN
    k = coefficients.derive(design["c"], design["td_ns"] * 1e-9 * coefficients.FS, design["scale1"], design["scale2"])
    e = coefficients.elements(k, design["c1"], design["c2"], design["scale1"], design["scale2"])
    assert e.r1 == pytest.approx(100e3, rel=1e-3)
    assert e.rdac1 == pytest.approx(100e3, rel=1e-3)
    assert e.r2 == pytest.approx(60.1e3, rel=1e-3)
    assert e.rdac2 == pytest.approx(279.8e3, rel=1e-3)
    assert e.rh == pytest.approx(328.3e3, rel=1e-3)


def test_drawn_set_scales_c1_alone():
    _, derived = coefficients.design()
    drawn = coefficients.drawn(derived)
    assert drawn.c1 == pytest.approx(coefficients.CENTRING["c1"] * derived.c1, rel=1e-12)
    assert drawn.c1 == pytest.approx(31.25e-12, rel=1e-3)
    for name in ("r1", "rdac1", "r2", "rdac2", "rh", "c2"):
        assert getattr(drawn, name) == getattr(derived, name)


def test_drawn_set_scales_any_element():
    _, derived = coefficients.design()
    assert coefficients.drawn(derived, dict(r2=0.9, c2=1.2)).r2 == pytest.approx(0.9 * derived.r2)
    assert coefficients.drawn(derived, dict(r2=0.9, c2=1.2)).c2 == pytest.approx(1.2 * derived.c2)
    assert coefficients.drawn(derived, {}) == derived


@pytest.mark.parametrize("centring", [dict(c3=1.1), dict(c1=0), dict(c1=-1.25)])
def test_drawn_rejects_bad_centring(centring):
    _, derived = coefficients.design()
    with pytest.raises(ValueError):
        coefficients.drawn(derived, centring)


@pytest.mark.parametrize("arguments", [dict(c=0), dict(c=0.5, td=-0.1), dict(c=0.5, td=0.6), dict(c=0.5, scale1=0)])
def test_rejects_bad_input(arguments):
    with pytest.raises(ValueError):
        coefficients.derive(**arguments)


def test_command_prints_elements(capsys):
    assert coefficients.main([]) == 0
    out = capsys.readouterr().out
    assert "Rdac2 = 279.8 kOhm" in out
    assert "Rh = 328.3 kOhm" in out
    assert "R1 = Rdac1 = 100.0 kOhm  C1 = 25.00 pF" in out
    assert "C1 = 31.25 pF (1.25 times derived)" in out


def test_design_set_gives_the_design_elements():
    k, e = coefficients.design()
    assert e.r1 == pytest.approx(100e3, rel=0.01)
    assert e.rdac2 == pytest.approx(279.8e3, rel=0.01)
    _, ideal = coefficients.design(td_ns=0.0)
    assert ideal.rh != pytest.approx(e.rh, rel=0.01)
