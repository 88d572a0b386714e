"""Centroids of OTA1's matched device groups, read from its GDS."""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

import klayout.db as db

LIMIT_UM = 0.005

# sg13g2 layers (gds layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METALS = [(8, 0), (10, 0), (30, 0), (50, 0)]
VIAS = [(19, 0), (29, 0), (49, 0)]
TEXTS = [(8, 25), (10, 25), (30, 25), (50, 25)]

# group: device kind, gate length, finger width and fingers of its units (um)
GROUPS = {
    "input pair": ("nmos", 6.0, 10.0, 3),
    "tails": ("nmos", 28.0, 2.0, 2),
    "loads": ("pmos", 24.0, 1.35, 5),
}


class LayoutError(Exception):
    pass


class Unit:
    def __init__(self, kind, length, finger, fingers, centre, gate, terminals):
        self.kind = kind
        self.length = length
        self.finger = finger
        self.fingers = fingers
        self.centre = centre
        self.gate = gate
        self.terminals = terminals

    def matches(self, kind, length, finger, fingers):
        return (self.kind == kind and abs(self.length - length) < 1e-3 and abs(self.finger - finger) < 1e-3
                and self.fingers == fingers)


def shapes(cell, spec):
    # merged, because the kit's cells repeat some shapes and draw active areas in pieces
    layout = cell.layout()
    layer = layout.find_layer(*spec)
    if layer is None:
        return []
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    return [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]


def connectivity(layout, top):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {}

    def make(spec):
        index = layout.find_layer(*spec)
        if index is None:
            index = layout.layer(*spec)
        layers[spec] = l2n.make_layer(index, "l%d_%d" % spec)
        return layers[spec]

    gate = make(GATPOLY)
    cont = make(CONT)
    l2n.connect(gate)
    l2n.connect(cont)
    l2n.connect(gate, cont)
    metals = [make(spec) for spec in METALS]
    for metal in metals:
        l2n.connect(metal)
    l2n.connect(cont, metals[0])
    for below, via, above in zip(metals, VIAS, metals[1:]):
        cut = make(via)
        l2n.connect(cut)
        l2n.connect(below, cut)
        l2n.connect(cut, above)
    l2n.extract_netlist()
    return l2n, layers


def units(path):
    if not Path(path).is_file():
        raise LayoutError(f"{path}: no such GDS")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutError(f"{path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        raise LayoutError(f"{path}: {len(tops)} top cells")
    top = tops[0]

    # each transistor's own shapes first, then its nets on the flattened layout
    found = []
    for instance in top.each_inst():
        cell = instance.cell
        kind = cell.name.split("$")[0]
        if kind not in ("nmos", "pmos"):
            continue
        active = shapes(cell, ACTIV)
        gates = [box for box in shapes(cell, GATPOLY) if any(box.overlaps(area) for area in active)]
        contacts = sorted(shapes(cell, METALS[0]), key=lambda box: box.center().x)
        if len(active) != 1 or not gates or len(contacts) != len(gates) + 1:
            raise LayoutError(f"{path}: {cell.name} is no transistor of one active area")
        trans = instance.dcplx_trans
        # source and drain alternate along the fingers, a source first
        found.append(Unit(kind, gates[0].width(), active[0].height(), len(gates), trans * cell.dbbox().center(),
                          trans * gates[0].center(), [trans * box.center() for box in contacts]))
    labels = {}
    for metal, spec in zip(METALS, TEXTS):
        layer = layout.find_layer(*spec)
        if layer is not None:
            for shape in top.shapes(layer).each():
                if shape.is_text():
                    labels[shape.text_string] = (metal, shape.text_dpos)

    top.flatten(True)
    l2n, layers = connectivity(layout, top)

    def net(spec, point):
        found = l2n.probe_net(layers[spec], point)
        if found is None:
            raise LayoutError(f"{path}: nothing on layer {spec[0]}/{spec[1]} at {point}")
        return found.cluster_id

    for unit in found:
        unit.gate = net(GATPOLY, unit.gate)
        unit.terminals = [net(METALS[0], point) for point in unit.terminals]
    names = {name: net(metal, point) for name, (metal, point) in labels.items()}
    return found, names


def centroids(found, names):
    for port in ("vinp", "vinn"):
        if port not in names:
            raise LayoutError(f"no port {port}")
    inputs = [unit for unit in found if unit.matches(*GROUPS["input pair"])]
    sides = {"p": [unit for unit in inputs if unit.gate == names["vinp"]],
             "n": [unit for unit in inputs if unit.gate == names["vinn"]]}
    if not sides["p"] or not sides["n"]:
        raise LayoutError("no input unit on vinp or on vinn")
    sources = {side: {unit.terminals[0] for unit in units} for side, units in sides.items()}
    drains = {side: {unit.terminals[1] for unit in units} for side, units in sides.items()}
    for side in sides:
        if len(sources[side]) != 1 or len(drains[side]) != 1:
            raise LayoutError(f"input units of side {side} on several source or drain nets")

    rows = []
    for group, spec in GROUPS.items():
        members = defaultdict(list)
        for unit in found:
            if not unit.matches(*spec):
                continue
            for side in ("p", "n"):
                if group == "input pair":
                    if unit in sides[side]:
                        members[side].append(unit)
                elif group == "tails" and unit.terminals[1] in sources[side]:
                    members[side].append(unit)
                elif group == "loads" and unit.terminals[1] in drains[side]:
                    members[side].append(unit)
        if not members["p"] or not members["n"]:
            raise LayoutError(f"{group}: no unit on one side")
        points = {}
        for side, units in members.items():
            points[side] = db.DPoint(sum(unit.centre.x for unit in units) / len(units),
                                     sum(unit.centre.y for unit in units) / len(units))
        distance = points["p"].distance(points["n"])
        rows.append((group, len(members["p"]), len(members["n"]), points["p"], points["n"], distance))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m jessdm.centroids")
    parser.add_argument("gds")
    parser.add_argument("--limit-um", type=float, default=LIMIT_UM)
    args = parser.parse_args(argv)

    try:
        rows = centroids(*units(args.gds))
    except LayoutError as error:
        print(f"centroids: {error}", file=sys.stderr)
        return 1

    failed = False
    print(f"{'group':<12} {'units':>7} {'p centroid (um)':>20} {'n centroid (um)':>20} {'apart':>8}")
    for group, count_p, count_n, point_p, point_n, distance in rows:
        print(f"{group:<12} {count_p:>3} {count_n:>3} {point_p.x:9.3f} {point_p.y:9.3f} "
              f"{point_n.x:9.3f} {point_n.y:9.3f} {distance:8.3f}")
        if count_p != count_n or count_p % 2 or distance > args.limit_um:
            failed = True
    worst = max(rows, key=lambda row: row[-1])
    print(f"worst group {worst[0]}: centroids {worst[-1]:.3f} um apart (limit {args.limit_um:g} um); "
          f"equal even unit counts a side {'no' if failed else 'yes'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
