from pathlib import Path

import pytest

from jessdm import pairs

CASE = Path(__file__).parent / "cases" / "pairs_mirrored.spice"


def lines():
    return CASE.read_text().splitlines()


def changed(old, new):
    text = lines()
    index = next(number for number, line in enumerate(text) if line.startswith(old + " "))
    text[index] = new
    return text


def worst(text):
    return pairs.compare(pairs.parse(text, "case"))[0]


def test_mirror_names():
    assert pairs.mirror("sum1p") == "sum1n"
    assert pairs.mirror("x1n") == "x1p"
    assert pairs.mirror("xota1_drain_p") == "xota1_drain_n"
    assert pairs.mirror("xota1_sense_n3") == "xota1_sense_p3"
    assert pairs.mirror("xrcdac1_dac1p") == "xrcdac1_dac1n"
    assert pairs.mirror("d") == "db"
    assert pairs.mirror("vrefp") == "vrefp"
    assert pairs.mirror("vss") == "vss"


def test_mirrored_case_agrees_everywhere():
    difference, *_ = worst(lines())
    assert difference == pytest.approx(0, abs=1e-20)


def test_chain_nodes_are_named_from_their_ends_alike_in_both_halves():
    names = pairs.chain_names(pairs.parse(lines(), "case"))
    assert names["net_10_5"] == "sum1p>vinp#2/3"
    assert names["net_12_5"] == "sum1p>vinp#1/3"
    assert names["net_30_5"] == "sum1n>vinn#2/3"
    assert names["net_28_5"] == "sum1n>vinn#1/3"
    assert names["net_90_7"] == names["net_92_7"] == pairs.FLOATING


def test_unequal_coupling_to_a_mirrored_third_net_is_found():
    rows = pairs.compare(pairs.parse(changed("Cw1", "Cw1 sum1n x1p 27e-15"), "case"))
    assert rows[0][0] == pytest.approx(3.5e-15)
    over = {(first, second, third) for difference, first, second, third, *_ in rows if difference > 1e-15}
    assert over == {("sum1n", "sum1p", "x1p"), ("sum1n", "sum1p", "(total)"),
                    ("x1n", "x1p", "(total)")}


def test_unequal_coupling_to_a_shared_net_is_found():
    difference, first, second, third, *_ = worst(changed("Cw5", "Cw5 net_30_5 vss 4.5e-15"))
    assert {first, second} == {"sum1p>vinp#2/3", "sum1n>vinn#2/3"}
    assert difference == pytest.approx(2.5e-15)


def test_a_chain_between_the_halves_mirrors_onto_itself():
    assert pairs.mirror_name("source_n>source_p#1/2") == "source_n>source_p#1/2"
    assert pairs.mirror_name("source_n>source_p#1/3") == "source_n>source_p#2/3"
    assert pairs.mirror_name("cm_sense>voutp#2/5") == "cm_sense>voutn#2/5"


def test_floating_nets_count_as_one_shared_net():
    difference, *_ = worst(changed("Cw9", "Cw9 net_92_7 sum1p 1e-15"))
    assert difference == pytest.approx(2e-15)


def test_command_prints_the_worst_pair_and_passes(capsys):
    assert pairs.main([str(CASE)]) == 0
    assert "worst pair" in capsys.readouterr().out


def test_command_fails_over_the_limit(tmp_path, capsys):
    netlist = tmp_path / "skewed.spice"
    netlist.write_text("\n".join(changed("Cw3", "Cw3 sum1n vss 93f")) + "\n")
    assert pairs.main([str(netlist)]) == 1
    out = capsys.readouterr().out
    assert "worst pair sum1n / sum1p to vss: 3.00 fF" in out


def test_missing_netlist_fails(tmp_path, capsys):
    assert pairs.main([str(tmp_path / "absent.spice")]) == 1
    assert "pairs:" in capsys.readouterr().err


@pytest.mark.parametrize("old, new, message", [
    ("Cw2", "Cw2 sum1p vss ninety", "cannot read the capacitance"),
    ("Cw2", "Cw2 sum1p 90f", "two nets and a value"),
    ("Cw2", "+ sum1p vss 90f", "continuation lines"),
    ("Cw15", "Cw15 xota1_zero_p vss 3e-15", "mirror missing for xota1_zero_p"),
    ("X1", "X1 net_10_5 net_12_5 vss sg13_lv_nmos w=2u l=2u", "no node of a resistor chain"),
])
def test_malformed_netlists_fail_with_a_message(old, new, message):
    with pytest.raises(pairs.NetlistError, match=message):
        pairs.compare(pairs.parse(changed(old, new), "case"))


def test_netlist_without_capacitance_fails(tmp_path):
    text = [line for line in lines() if not line.startswith("Cw")]
    with pytest.raises(pairs.NetlistError, match="no wire capacitance"):
        pairs.parse(text, "case")
