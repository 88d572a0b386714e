import re
from pathlib import Path

import pytest

from jessdm import coefficients, post

SPICE = Path(__file__).parent.parent / "spice"
MOS = re.compile(r"^x\S+\s+(?:\S+\s+){4}sg13_lv_[np]mos\b(.*)$", re.IGNORECASE)
JUNCTION = ("as", "ad", "ps", "pd")


def mos_lines():
    found = []
    for path in sorted(SPICE.glob("*.sp")):
        for number, line in enumerate(path.read_text().splitlines(), start=1):
            match = MOS.match(line.strip())
            if match:
                found.append((f"{path.name}:{number}", match.group(1)))
    return found


def test_netlists_hold_transistors():
    assert len(mos_lines()) > 50


@pytest.mark.parametrize("where, parameters", mos_lines())
def test_junction_areas(where, parameters):
    # the kit's subcircuit computes as, ad, ps and pd from w, l and ng when as is not given
    given = {name for name in JUNCTION if re.search(rf"\b{name}\s*=", parameters, re.IGNORECASE)}
    assert given in (set(), set(JUNCTION)), f"{where}: gives only {sorted(given)} of the junction parameters"
    assert not re.search(r"\bas\s*=\s*0\b", parameters, re.IGNORECASE), f"{where}: as = 0 leaves the junction out"
    assert not re.search(r"\bm\s*=", parameters, re.IGNORECASE), f"{where}: m= shares one mismatch draw"


def rppd_value(parameters, sheet=260.0):
    values = dict(re.findall(r"\b(w|l|b)\s*=\s*([0-9.]+)u?", parameters))
    width, length, bends = float(values["w"]), float(values["l"]), float(values.get("b", 0))
    weff = width + 0.006
    leff = (bends + 1) * length + (2 / 1.85 * weff + 0.18) * bends
    return sheet * leff / weff + 2 * 35 / width


def resistor(name, text):
    # a drawn resistor is split into series units named NAME_1, NAME_2, ...
    units = re.findall(rf"^{name}(?:_\d+)?\s+\S+\s+\S+\s+\S+\s+rppd\s+(.*)$", text, re.MULTILINE)
    assert units, f"no rppd {name}"
    return sum(rppd_value(parameters) for parameters in units)


def test_dac_resistors_follow_the_derivation():
    design = coefficients.DESIGN
    k = coefficients.derive(design["c"], design["td_ns"] * 1e-9 * coefficients.FS, design["scale1"], design["scale2"])
    e = coefficients.elements(k, design["c1"], design["c2"], design["scale1"], design["scale2"])
    rcdac1 = (SPICE / "rcdac1.sp").read_text()
    rcdac2 = (SPICE / "rcdac2.sp").read_text()
    # the nominal sheet resistance with the model's contact term; the leaves were trimmed to 0.5% at tt
    assert resistor("xr1p", rcdac1) == pytest.approx(e.r1, rel=0.02)
    assert resistor("xrdacp", rcdac1) == pytest.approx(e.rdac1, rel=0.02)
    assert resistor("xr2p", rcdac2) == pytest.approx(e.r2, rel=0.02)
    assert resistor("xrdacp", rcdac2) == pytest.approx(e.rdac2, rel=0.02)
    assert resistor("xrhp", rcdac2) == pytest.approx(e.rh, rel=0.02)
    assert resistor("xrhp", rcdac2) / resistor("xrdacp", rcdac2) == pytest.approx(k.k2 / k.kh, rel=0.005)


# the kit's typical area and perimeter terms
def cmim_value(parameters, area=1.5e-15, perimeter=40e-18):
    values = dict(re.findall(r"\b(w|l)\s*=\s*([0-9.]+)u", parameters))
    width, length = float(values["w"]), float(values["l"])
    return area * width * length + perimeter * 2 * (width + length)


def capacitor(top, bottom, text):
    units = re.findall(rf"^x\S+\s+{top}\s+{bottom}\s+cap_cmim\s+(.*)$", text, re.MULTILINE)
    assert units, f"no cap_cmim from {top} to {bottom}"
    return sum(cmim_value(parameters) for parameters in units)


def test_c1_is_the_drawn_value():
    _, derived = coefficients.design()
    drawn = coefficients.drawn(derived)
    rcdac1 = (SPICE / "rcdac1.sp").read_text()
    for top, bottom in (("vgp", "voutn"), ("vgn", "voutp")):
        assert capacitor(top, bottom, rcdac1) == pytest.approx(drawn.c1, rel=0.002)
        assert capacitor(top, bottom, rcdac1) != pytest.approx(derived.c1, rel=0.05)


def test_c2_is_the_derived_value():
    _, derived = coefficients.design()
    rcdac2 = (SPICE / "rcdac2.sp").read_text()
    for top, bottom in (("vgp", "voutn"), ("vgn", "voutp")):
        assert capacitor(top, bottom, rcdac2) == pytest.approx(coefficients.drawn(derived).c2, rel=0.002)


def total_width(text, drain, gate):
    pattern = rf"^x\S+\s+{drain}\s+{gate}\s+vss\s+vss\s+sg13_lv_nmos\s+w=([0-9.]+)u\s+l=2u"
    widths = [float(width) for width in re.findall(pattern, text, re.MULTILINE)]
    assert widths, f"no nmos from {drain} with its gate on {gate}"
    return sum(widths)


def test_ota1_sink_mirror_ratio():
    # modulator_dc reads OTA1's sink bias as this ratio times the current into the ibias port
    text = (SPICE / "ota1.sp").read_text()
    ratio = total_width(text, "voutp", "ibias") / total_width(text, "ibias", "ibias")
    assert ratio == post.OTA1_SINK_MIRROR
    assert total_width(text, "voutn", "ibias") == total_width(text, "voutp", "ibias")
