import pytest

from jessdm import fingers

HEADER = ["* extracted", ".subckt cell a b c vss"]
FOOTER = ["Cw0 a b 1.5e-15", ".ends"]


def finger(name, drain, gate, source, width="2u", length="2u", drain_area="0.38p", source_area="0.68p"):
    return (f"{name} {drain} {gate} {source} vss sg13_lv_nmos ad={drain_area} pd=2.38u "
            f"as={source_area} ps=4.68u w={width} l={length} pre_layout=0")


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def value(line, name):
    for item in line.split():
        if item.startswith(name + "="):
            return item.split("=", 1)[1]
    raise AssertionError(f"no {name} in {line}")


def test_parallel_fingers_in_both_orders_become_one_device():
    lines = HEADER + [finger("X0", "a", "b", "vss"), finger("X1", "vss", "b", "a"), finger("X2", "a", "b", "vss")] + FOOTER
    merged = fingers.merge(lines)
    (device,) = devices(merged)
    assert device.split()[1:6] == ["a", "b", "vss", "vss", "sg13_lv_nmos"]
    assert value(device, "w") == "6u"
    assert value(device, "ng") == "3"
    # the swapped finger's source side lies on net a
    assert value(device, "ad") == "1.44p"
    assert value(device, "as") == "1.74p"
    assert value(device, "pd") == "9.44u"
    assert value(device, "ps") == "11.74u"
    assert merged[:2] == HEADER and merged[-2:] == FOOTER


def test_other_lengths_gates_and_nets_stay_apart():
    lines = HEADER + [finger("X0", "a", "b", "vss"), finger("X1", "a", "b", "vss", length="4u"),
                      finger("X2", "a", "c", "vss"), finger("X3", "c", "b", "vss")] + FOOTER
    assert len(devices(fingers.merge(lines))) == 4


def test_unequal_fingers_sum_their_widths():
    lines = HEADER + [finger("X0", "a", "b", "vss", width="1u"), finger("X1", "a", "b", "vss", width="3u")] + FOOTER
    (device,) = devices(fingers.merge(lines))
    assert value(device, "w") == "4u"
    assert value(device, "ng") == "2"


@pytest.mark.parametrize("broken, message", [
    (finger("X0", "a", "b", "vss").replace("w=2u", "w=2x"), "cannot read"),
    (finger("X0", "a", "b", "vss").replace(" w=2u", ""), "no w="),
    (finger("X0", "a", "b", "vss") + " stray", "not a name=value"),
])
def test_garbled_transistor_fails(broken, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.merge(HEADER + [broken] + FOOTER, "case.spice")


def test_netlist_without_transistors_fails():
    with pytest.raises(fingers.NetlistError, match="no transistor"):
        fingers.merge(HEADER + FOOTER)


def test_missing_file_fails(tmp_path, capsys):
    assert fingers.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
    assert "absent.spice" in capsys.readouterr().err


def test_command_writes_the_merged_netlist(tmp_path):
    source = tmp_path / "cell.spice"
    source.write_text("\n".join(HEADER + [finger("X0", "a", "b", "vss"), finger("X1", "a", "b", "vss")] + FOOTER) + "\n")
    assert fingers.main([str(source), str(tmp_path / "merged.spice")]) == 0
    assert len(devices((tmp_path / "merged.spice").read_text().splitlines())) == 1
