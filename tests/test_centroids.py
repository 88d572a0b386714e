import klayout.db as db
import pytest

from jessdm import centroids

# unit sizes of the three groups: kind, gate length, finger width, fingers, and a placement pitch
INPUT = ("nmos", 6.0, 10.0, 3, 25.0)
TAIL = ("nmos", 28.0, 2.0, 2, 60.0)
LOAD = ("pmos", 24.0, 1.35, 5, 125.0)


def square(cell, layer, x, y, size):
    cell.shapes(layer).insert(db.DBox(x - size / 2, y - size / 2, x + size / 2, y + size / 2))


def write(path, rows):
    """rows: (unit sizes, y, [(gate, source, drain), ...] left to right); every net gets a bus of its own."""
    layout = db.Layout()
    layout.dbu = 0.001
    layer = {spec: layout.layer(*spec) for spec in
             [(1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (30, 0), (50, 0), (19, 0), (29, 0), (49, 0), (50, 25)]}
    top = layout.create_cell("ota")
    buses = {}
    taps = []
    for row, ((kind, length, finger, fingers, pitch), y, units) in enumerate(rows):
        pitch_x = length + 0.38
        device = layout.create_cell(kind)
        device.shapes(layer[(1, 0)]).insert(db.DBox(0, 0, 0.3 + fingers * pitch_x, finger))
        for index in range(fingers):
            device.shapes(layer[(5, 0)]).insert(db.DBox(0.34 + index * pitch_x, -0.18, 0.34 + index * pitch_x + length,
                                                        finger + 0.18))
        for index in range(fingers + 1):
            device.shapes(layer[(8, 0)]).insert(db.DBox(0.07 + index * pitch_x, 0, 0.23 + index * pitch_x, finger))
        for column, nets in enumerate(units):
            # rows start apart, so that no two rows' verticals land on one x
            x = column * pitch + 0.37 * row
            top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(x, y)))
            gate, source, drain = nets
            square(top, layer[(6, 0)], x + 0.34 + length / 2, y + finger + 0.1, 0.16)
            square(top, layer[(8, 0)], x + 0.34 + length / 2, y + finger + 0.1, 0.3)
            taps += [(gate, x + 0.34 + length / 2, y + finger + 0.1), (source, x + 0.15, y + finger / 2),
                     (drain, x + 0.15 + pitch_x, y + finger / 2)]
    for net, x, y in taps:
        level = buses.setdefault(net, 1000.0 + 2 * len(buses))
        for cut in ((19, 0), (29, 0)):
            square(top, layer[cut], x, y, 0.1)
        square(top, layer[(10, 0)], x, y, 0.12)
        top.shapes(layer[(30, 0)]).insert(db.DBox(x - 0.05, y - 0.05, x + 0.05, level + 0.05))
        square(top, layer[(49, 0)], x, level, 0.1)
    for net, level in buses.items():
        xs = [x for name, x, _ in taps if name == net]
        top.shapes(layer[(50, 0)]).insert(db.DBox(min(xs) - 0.1, level - 0.1, max(xs) + 0.1, level + 0.1))
        top.shapes(layer[(50, 25)]).insert(db.DText(net, db.DTrans(min(xs), level)))
    layout.write(str(path))
    return path


def inputs(side):
    return ("vin" + side, "source_" + side, "drain_" + side)


def tail(side):
    return ("tbias", "vss", "source_" + side)


def load(side):
    return ("pbias", "vdd", "drain_" + side)


def layout(tmp_path, input_order="pnnp", tail_order="pnnp", load_order="pnnp", name="case.gds"):
    rows = [(INPUT, 0.0, [inputs(side) for side in input_order]),
            (TAIL, 20.0, [tail(side) for side in tail_order]),
            (LOAD, 40.0, [load(side) for side in load_order])]
    return str(write(tmp_path / name, rows))


def rows(path):
    return {row[0]: row for row in centroids.centroids(*centroids.units(path))}


def test_common_centroid_rows_pass(tmp_path, capsys):
    path = layout(tmp_path)
    for group, count_p, count_n, _, _, distance in rows(path).values():
        assert (count_p, count_n) == (2, 2)
        assert distance == pytest.approx(0, abs=1e-6)
    assert centroids.main([path]) == 0
    assert "worst group" in capsys.readouterr().out


def test_interleaved_rows_read_one_pitch_apart(tmp_path):
    found = rows(layout(tmp_path, tail_order="pnpn", load_order="npnp"))
    assert found["tails"][-1] == pytest.approx(TAIL[-1])
    assert found["loads"][-1] == pytest.approx(LOAD[-1])
    assert found["loads"][3].x > found["loads"][4].x
    assert found["input pair"][-1] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("tail_order, load_order, worst", [("pnpn", "pnnp", "tails"), ("pnnp", "pnpn", "loads")])
def test_worst_group_is_named_in_either_order(tmp_path, capsys, tail_order, load_order, worst):
    assert centroids.main([layout(tmp_path, tail_order=tail_order, load_order=load_order)]) == 1
    assert f"worst group {worst}:" in capsys.readouterr().out


def test_odd_units_a_side_fail(tmp_path):
    path = layout(tmp_path, input_order="pnnppn", tail_order="pnnppn", load_order="pnnppn")
    assert all(row[1] == row[2] == 3 for row in rows(path).values())
    assert centroids.main([path]) == 1


def test_units_of_one_side_only_fail(tmp_path):
    with pytest.raises(centroids.LayoutError):
        rows(layout(tmp_path, tail_order="pppp"))


def test_missing_gds_fails(tmp_path, capsys):
    assert centroids.main([str(tmp_path / "none.gds")]) == 1
    assert "no such GDS" in capsys.readouterr().err


def test_garbled_gds_fails(tmp_path, capsys):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 10)
    assert centroids.main([str(path)]) == 1
