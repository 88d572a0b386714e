import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Drawing, find_ports, new_layout, write_cells  # noqa: E402

# series resistor units and capacitor sides, as in spice/rcdac2.sp and spice/ota2.sp
R2_UNIT = 58.905
RDAC_UNIT = 54.82
RH_UNIT = 53.6
RS_UNIT = 50.81
SENSE_UNIT = 48.38
RZ_UNIT = 9.455
C2_SIDE = 45.59
CC_SIDE = 19.2
CS_SIDE = 5.0

RISER = 0.3
TRACK = 0.4
TRACK_PITCH = 1.0
SPINE = 0.4
CLEARANCE = 0.8
GAP = 1.0
TAP = 1.0
UNIT_PITCH = 2.0
LEVEL_PITCH = 1.0


def snap(value):
    # onto the kit's 5 nm drawing grid
    return round(value * 200) / 200


class Wiring:
    """Metal2 risers from device terminals to Metal3 tracks, and Metal4 spines that join one net's tracks.

    Every wire is checked against the others of its layer, so two nets never touch.
    """

    def __init__(self, drawing):
        self.drawing = drawing
        self.tracks = {}
        self.risers = []
        self.spines = []
        self.stubs = []

    def track(self, channel, net, y):
        self.tracks[(channel, net)] = [y, None, None]

    def channel(self, name, nets, y):
        for index, net in enumerate(nets):
            self.track(name, net, y + index * TRACK_PITCH)
        return y + (len(nets) - 1) * TRACK_PITCH

    def reach(self, channel, net, x):
        entry = self.tracks[(channel, net)]
        entry[1] = x if entry[1] is None else min(entry[1], x)
        entry[2] = x if entry[2] is None else max(entry[2], x)

    def claim(self, wires, kind, net, position, low, high):
        for other_net, other_position, other_low, other_high in wires:
            apart = abs(other_position - position) >= CLEARANCE or high < other_low - 0.5 or low > other_high + 0.5
            if other_net != net and not apart:
                raise RuntimeError("%s of %s at %.2f meets %s" % (kind, net, position, other_net))
        wires.append((net, position, low, high))

    def riser(self, channel, net, x, y, start="metal1"):
        track_y = self.tracks[(channel, net)][0]
        low, high = min(y, track_y), max(y, track_y)
        self.claim(self.risers, "riser", net, x, low, high)
        if start == "metal1":
            self.drawing.via("via1", x, y, 0.19, "metal1", "metal2", 0.05)
        self.drawing.vwire("metal2", x, low - RISER / 2, high + RISER / 2, RISER)
        self.drawing.via("via2", x, track_y, 0.19, "metal2", "metal3", 0.1)
        self.reach(channel, net, x)

    def spine(self, net, x, low=None, high=None):
        keys = [key for key in self.tracks if key[1] == net]
        ys = [self.tracks[key][0] for key in keys]
        low = min(ys + ([low] if low is not None else []))
        high = max(ys + ([high] if high is not None else []))
        self.claim(self.spines, "spine", net, x, low, high)
        self.drawing.vwire("metal4", x, low - SPINE / 2, high + SPINE / 2, SPINE)
        for key in keys:
            self.drawing.via("via3", x, self.tracks[key][0], 0.19, "metal3", "metal4", 0.1)
            self.reach(key[0], key[1], x)

    def stub(self, net, y, x1, x2):
        # a metal3 run outside the channels, for example from a spine to a port
        self.stubs.append((net, y, min(x1, x2), max(x1, x2)))

    def finish(self):
        drawn = []
        for (channel, net), (y, low, high) in self.tracks.items():
            if low is None:
                raise RuntimeError("track %s in channel %s reaches nothing" % (net, channel))
            for other, other_y, other_low, other_high in drawn:
                if other != net and abs(other_y - y) < 1.0 and low < other_high + 0.8 and high > other_low - 0.8:
                    raise RuntimeError("track %s at %.2f meets track %s" % (net, y, other))
            drawn.append((net, y, low, high))
            self.drawing.hwire("metal3", low - TRACK / 2, high + TRACK / 2, y, TRACK)
        for net, y, x1, x2 in self.stubs:
            for (channel, other), (track_y, low, high) in self.tracks.items():
                if other != net and abs(track_y - y) < 1.0 and x1 < high + 0.6 and x2 > low - 0.6:
                    raise RuntimeError("stub of %s at %.2f meets track %s" % (net, y, other))
            self.drawing.hwire("metal3", x1, x2, y, TRACK)


def mos(drawing, kind, w, l, ng, x0, y0, diode=False, dummy=False):
    # kit PCell with the source bar below, the drain bar and gate strap above; returns its terminals
    finger = w / ng
    pitch = l + 0.38
    width = 0.3 + ng * pitch
    drawing.place(drawing.pcell(kind, w="%gu" % w, l="%gu" % l, ng=str(ng)), x0, y0)
    strips = [x0 + 0.07 + index * pitch for index in range(ng + 1)]
    sources = strips[0::2]
    drains = strips[1::2]
    top = y0 + finger
    left = x0 - 0.6 if dummy else x0 + 0.07

    # source and drain combs
    for strip in sources:
        drawing.rect("metal1", strip, y0 - 0.9, strip + 0.16, y0)
    drawing.rect("metal1", left, y0 - 0.9, x0 + width - 0.07, y0 - 0.5)
    for strip in drains:
        drawing.rect("metal1", strip, top, strip + 0.16, top + 0.9)
    drain_left = left if dummy else max(x0 + 0.07, drains[0] - 1.0)
    drain_right = min(x0 + width - 0.07, drains[-1] + 1.16)
    drawing.rect("metal1", drain_left, top + 0.5, drain_right, top + 0.9)

    # gate strap and contacts
    gate_left = x0 + 0.34
    gate_right = x0 + 0.34 + (ng - 1) * pitch + l
    drawing.rect("gatpoly", gate_left, top + 0.18, gate_right, top + 1.75)
    bus_left = left if dummy else gate_left
    bus_right = max(gate_right, drains[-1] + 0.16) if diode else gate_right
    drawing.rect("metal1", bus_left, top + 1.25, bus_right, top + 1.65)
    count = int((gate_right - gate_left - 0.3) / 0.5) + 1
    start = (gate_left + gate_right) / 2 - (count - 1) * 0.25
    for index in range(count):
        drawing.square("cont", start + index * 0.5, top + 1.45, 0.16)
    if kind == "pmos":
        drawing.rect("psd", x0 - 0.18, y0 - 0.3, x0 + width + 0.18, top + 1.85)
    if diode:
        for strip in drains:
            drawing.rect("metal1", strip, top + 0.5, strip + 0.16, top + 1.65)
    if dummy:
        drawing.rect("metal1", x0 - 0.6, y0 - 0.9, x0 - 0.2, top + 1.65)

    return {
        "width": width,
        "source": (x0 + width / 2, y0 - 0.7),
        "drain": (drain_right - 0.16, top + 0.7),
        "gate": (gate_left + 0.16, top + 1.45),
        "bottom": y0 - 0.9,
        "top": top + 1.85,
    }


def switch(drawing, kind, w, ng, x0, y0, reach=1.0):
    # short-gate switch: the gate strap runs out to the left, where its contact sits
    finger = w / ng
    pitch = 0.51
    width = 0.3 + ng * pitch
    drawing.place(drawing.pcell(kind, w="%gu" % w, l="0.13u", ng=str(ng)), x0, y0)
    strips = [x0 + 0.07 + index * pitch for index in range(ng + 1)]
    sources = strips[0::2]
    drains = strips[1::2]
    top = y0 + finger

    # source and drain combs
    for strip in sources:
        drawing.rect("metal1", strip, y0 - 0.9, strip + 0.16, y0)
    drawing.rect("metal1", x0 + 0.07, y0 - 0.9, x0 + width - 0.07, y0 - 0.5)
    for strip in drains:
        drawing.rect("metal1", strip, top, strip + 0.16, top + 1.2)
    drawing.rect("metal1", drains[0] - 0.07, top + 0.8, drains[-1] + 0.23, top + 1.2)

    # gate strap and its contact
    last_gate = x0 + 0.34 + (ng - 1) * pitch
    pad = x0 - reach
    drawing.rect("gatpoly", pad, top + 0.15, last_gate + 0.13, top + 0.48)
    drawing.rect("cont", pad + 0.27, top + 0.24, pad + 0.43, top + 0.40)
    drawing.rect("metal1", pad - 0.6, top + 0.19, pad + 0.48, top + 0.45)

    point = drawing.trans * pya.DPoint(x0 + width / 2, y0 - 0.7)
    drain = drawing.trans * pya.DPoint((drains[0] + drains[-1]) / 2 + 0.08, top + 1.0)
    gate = drawing.trans * pya.DPoint(pad - 0.3, top + 0.32)
    return {"source": (point.x, point.y), "drain": (drain.x, drain.y), "gate": (gate.x, gate.y),
            "bottom": y0 - 0.9, "top": top + 1.2}


def resistor_row(drawing, x0, y0, sequence, lengths, first_link, dummies=2):
    """Vertical rppd units at one pitch, each label's units joined in series from west to east.

    Links alternate between the two sides, starting on the side that first_link names,
    on a Metal2 level of the label's own; returns the units' centres, the levels and each
    label's two free heads.
    """
    longest = max(lengths.values())
    slots = len(sequence) + 2 * dummies
    centre = {}
    cells = {}
    for slot in range(slots):
        x = x0 + slot * UNIT_PITCH
        index = slot - dummies
        label = sequence[index] if 0 <= index < len(sequence) else None
        length = lengths[label] if label else longest
        if length not in cells:
            cells[length] = drawing.pcell("rppd", w="0.5u", l="%gu" % length, b="0")
        drawing.place(cells[length], x, y0)
        if label:
            centre.setdefault(label, []).append((x + 0.25, length))

    # dummies at both ends, shorted and tied to a substrate tap
    # a dummy left floating makes the extracted operating point singular
    for first in (0, slots - dummies):
        x = x0 + first * UNIT_PITCH
        drawing.place(drawing.pcell("ptap1", w="%.3fu" % ((dummies - 1) * UNIT_PITCH + 0.9), l="1u"),
                      x - 0.2, y0 - 2.93)
        for slot in range(first, first + dummies):
            x = x0 + slot * UNIT_PITCH
            drawing.rect("metal1", x + 0.02, y0 - 2.03, x + 0.48, y0 + longest + 0.43)

    top_base = y0 + longest + 0.43
    bottom_base = y0 - 0.43

    def level(index, side):
        if side == "top":
            return top_base + 0.5 + (index - 1) * LEVEL_PITCH
        return bottom_base - 0.5 - (index - 1) * LEVEL_PITCH

    def stub(x, length, y, side):
        if side == "top":
            drawing.vwire("metal1", x, y0 + length + 0.13, y + 0.2, 0.3)
        else:
            drawing.vwire("metal1", x, y - 0.2, y0 - 0.13, 0.3)
        drawing.via("via1", x, y, 0.19, None, None, 0)

    link_levels = {}
    heads = {}
    labels = sorted(centre, key=lambda label: min(x for x, _ in centre[label]))
    counters = {"top": 0, "bottom": 0}
    for label in labels:
        units = centre[label]
        side = first_link[label]
        used = {}
        for (x1, length1), (x2, length2) in zip(units, units[1:]):
            if side not in used:
                counters[side] += 1
                used[side] = counters[side]
            y = level(used[side], side)
            stub(x1, length1, y, side)
            stub(x2, length2, y, side)
            drawing.hwire("metal2", x1 - 0.2, x2 + 0.2, y, 0.4)
            side = "bottom" if side == "top" else "top"
        free = "top" if first_link[label] == "bottom" else "bottom"
        (xa, la), (xb, lb) = units[0], units[-1]
        heads[label] = ((xa, la, free), (xb, lb, free))
        link_levels[label] = used

    def terminal(label, end, index=None, y=None):
        # a free head up (or down) to a level beyond the links, or to a given height, with its via1
        x, length, side = heads[label][end]
        if y is None:
            y = level(counters[side] + index, side)
        stub(x, length, y, side)
        return x, y

    return terminal, level, counters


def draw_rcdac2(layout):
    cell = layout.create_cell("rcdac2")
    drawing = Drawing(layout, cell)
    wiring = Wiring(drawing)

    # switch block in the south-west, mirrored about its own axis
    axis = 16.0
    nmos_y = 6.5
    pmos_y = 15.3
    switches = {}
    for name, kind, w, ng, offset, y, reach in (
            ("hp", "pmos", 4, 2, 9.0, pmos_y, 1.0), ("hn", "nmos", 1, 1, 9.0, nmos_y, 2.0),
            ("dp", "pmos", 4, 2, 4.5, pmos_y, 1.0), ("dn", "nmos", 1, 1, 4.5, nmos_y, 1.0)):
        switches[name + "_p"] = switch(drawing, kind, w, ng, axis - offset, y, reach)
        with drawing.transformed(pya.DCplxTrans(1, 180, True, 2 * axis, 0)):
            switches[name + "_n"] = switch(drawing, kind, w, ng, axis - offset, y, reach)
    switches["zp"] = switch(drawing, "pmos", 4, 2, axis - 0.66, pmos_y, 1.0)
    switches["zn"] = switch(drawing, "nmos", 4, 2, axis - 0.66, nmos_y, 2.0)

    # channels below, between and above the two switch rows
    wiring.channel("a", ["vrefn", "hrzn"], 2.6)
    wiring.channel("b", ["hrzp", "dac2p", "dac2n", "hrzn", "vrefp"], 10.6)
    wiring.channel("c", ["hrzp", "dac2p", "dac2n", "hrzn"], 19.6)
    terminals = {
        "hp_p": ("hrzp", "hn", "vrefp"), "hp_n": ("hrzn", "hp", "vrefp"),
        "hn_p": ("hrzp", "hn", "vrefn"), "hn_n": ("hrzn", "hp", "vrefn"),
        "dp_p": ("dac2p", "d", "vrefp"), "dp_n": ("dac2n", "db", "vrefp"),
        "dn_p": ("dac2p", "d", "vrefn"), "dn_n": ("dac2n", "db", "vrefn"),
        "zp": ("hrzp", "hzb", "hrzn"), "zn": ("hrzp", "hz", "hrzn"),
    }
    # pmos gates are the inverted drives
    gates = {"hp_p": "hpb", "hp_n": "hnb", "hn_p": "hn", "hn_n": "hp", "dp_p": "d", "dp_n": "db",
             "dn_p": "d", "dn_n": "db", "zp": "hzb", "zn": "hz"}
    for name, device in switches.items():
        drain, _, source = terminals[name]
        upper = name.startswith(("hp", "dp")) or name == "zp"
        wiring.riser("c" if upper else "b", drain, *device["drain"])
        wiring.riser("b" if upper else "a", source, *device["source"])

    # gates straight down to their ports on the south edge
    south = 0.0
    for name, device in switches.items():
        x, y = device["gate"]
        drawing.via("via1", x, y, 0.19, "metal1", "metal2", 0.05)
        if name in ("dn_p", "dn_n"):
            continue
        drawing.vwire("metal2", x, south, y + 0.15, RISER)
        wiring.claim(wiring.risers, "riser", gates[name], x, south, y)
        drawing.port(gates[name], "metal2", x - 0.25, south, x + 0.25, south + 1.0)

    # wells and tap rings
    ring_left = axis - 13.2
    ring_right = axis + 13.2
    nmos_low, nmos_high = nmos_y - 1.6, nmos_y + 3.5
    pmos_low, pmos_high = pmos_y - 1.3, pmos_y + 3.7
    drawing.tap_ring("ptap1", ring_left, nmos_low, ring_right, nmos_high)
    drawing.tap_ring("ntap1", ring_left, pmos_low, ring_right, pmos_high)
    drawing.rect("nwell", ring_left - TAP - 0.5, pmos_low - TAP - 0.5, ring_right + TAP + 0.5, pmos_high + TAP + 0.5)

    # supplies on the ring corners, references on spines, to the south edge
    vdd_x = ring_right + 0.5
    drawing.via_stack("metal1", "metal2", vdd_x, pmos_low + 1.0)
    drawing.vwire("metal2", vdd_x, south, pmos_low + 1.15, RISER)
    drawing.port("vdd", "metal2", vdd_x - 0.25, south, vdd_x + 0.25, south + 1.0)
    vss_x = ring_left - 0.5
    drawing.via_stack("metal1", "metal2", vss_x, nmos_low - 0.5)
    drawing.vwire("metal2", vss_x, south, nmos_low - 0.35, RISER)
    drawing.port("vss", "metal2", vss_x - 0.25, south, vss_x + 0.25, south + 1.0)
    for net, x in (("vrefp", axis + 2.4), ("vrefn", axis - 2.4)):
        wiring.spine(net, x, low=south + 0.5)
        drawing.via("via3", x, south + 0.5, 0.19, "metal3", "metal4", 0.1)
        drawing.port(net, "metal3", x - 0.5, south, x + 0.5, south + 1.0)

    # resistor row: r2 in the middle, rdac2 and rh around it, every label centred on the row
    half = "EFCD" * 5 + "EF" + "AB"
    sequence = half + half[::-1]
    lengths = {"A": R2_UNIT, "B": R2_UNIT, "C": RDAC_UNIT, "D": RDAC_UNIT, "E": RH_UNIT, "F": RH_UNIT}
    first_link = dict.fromkeys("ABCDEF", "bottom")
    row_x = ring_right + TAP + 6.0
    row_y = 10.0
    terminal, level, counters = resistor_row(drawing, row_x, row_y, sequence, lengths, first_link)
    row_east = row_x + (len(sequence) + 4) * UNIT_PITCH

    # summing nodes on the east half: vgn below vgp, each from the row's east end
    vg = {}
    for index, (net, labels) in enumerate((("vgn", "BDF"), ("vgp", "ACE"))):
        points = [terminal(label, 1, index + 1) for label in labels]
        y = points[0][1]
        vg[net] = y
        for x, _ in points:
            drawing.hwire("metal2", x - 0.2, row_east + 6.0 + 5.0 * index, y, 0.4)

    # signal ends on the west half, one level each, out to the spines and the west edge
    signals = {}
    for index, (net, label) in enumerate((("dac2n", "D"), ("dac2p", "C"), ("hrzn", "F"), ("hrzp", "E"),
                                          ("vinn", "B"), ("vinp", "A"))):
        signals[net] = terminal(label, 0, index + 3)
    spine_x = {"hrzp": axis - 11.0, "dac2p": axis - 7.0, "dac2n": axis + 7.0, "hrzn": axis + 11.0}
    for net, x in spine_x.items():
        head_x, y = signals[net]
        wiring.spine(net, x, high=y)
        drawing.via("via2", x, y, 0.19, "metal2", "metal3", 0.1)
        drawing.via("via3", x, y, 0.19, "metal3", "metal4", 0.1)
        drawing.hwire("metal2", x - 0.2, head_x + 0.2, y, 0.4)
    west = 0.0
    for net in ("vinp", "vinn"):
        head_x, y = signals[net]
        drawing.hwire("metal2", west, head_x + 0.2, y, 0.4)
        drawing.port(net, "metal2", west, y - 0.2, west + 1.0, y + 0.2)
    wiring.finish()

    # c2 as an abba row east of the resistors: a units' straps on the north, b units' on the south
    side = C2_SIDE
    cap_gap = 3.0
    cap_pitch = side + 1.2 + cap_gap
    cap_x = row_east + 16.0
    rows_middle = (row_y - 6.5 + vg["vgp"]) / 2
    cap_y = snap(rows_middle - side / 2)
    capacitor = drawing.pcell("cmim", w="%gu" % side, l="%gu" % side)
    units = [cap_x + index * cap_pitch for index in range(4)]
    for x in units:
        drawing.place(capacitor, x, cap_y)
    east = units[-1] + side + 0.6 + 6.0
    m5_north = cap_y + side + 0.6
    m5_south = cap_y - 0.6

    # straps: bottom plates on metal5 next to the row, top plates on topmetal1 outside them
    straps = {}
    for units_of, sign, m5_edge, plate_edge, bottom_net, top_net in (
            ((0, 3), 1, m5_north, cap_y + side - 0.115, "voutn", "vgp"),
            ((1, 2), -1, m5_south, cap_y + 0.115, "voutp", "vgn")):
        bottom_y = m5_edge + sign * 4.0
        top_y = m5_edge + sign * 10.0
        straps[bottom_net] = bottom_y
        straps[top_net] = top_y
        for index in units_of:
            x = units[index]
            bottom_tab = snap(x + 0.2 * side)
            top_tab = snap(x + 0.6 * side)
            drawing.rect("metal5", bottom_tab, m5_edge - sign * 1.0, bottom_tab + 4.0, bottom_y + sign * 2.0)
            drawing.rect("topmetal1", top_tab, plate_edge - sign * 1.0, top_tab + 4.0, top_y + sign * 2.0)
        first = snap(units[units_of[0]] + 0.2 * side)
        drawing.rect("metal5", first, bottom_y - 2.0, east, bottom_y + 2.0)

    # summing nodes from the resistor row into the top-plate straps
    for net, x in (("vgn", row_east + 6.0), ("vgp", row_east + 11.0)):
        drawing.via_stack("metal2", "topmetal1", x, vg[net])
        drawing.rect("topmetal1", x - 1.0, min(vg[net], straps[net]) - 2.0, x + 1.0, max(vg[net], straps[net]) + 2.0)
        drawing.rect("topmetal1", x - 1.0, straps[net] - 2.0, east, straps[net] + 2.0)

    # ports on metal3 at the east edge
    for net in ("vgp", "vgn"):
        drawing.via_stack("metal3", "topmetal1", east - 2.0, straps[net])
        drawing.port(net, "metal3", east - 2.5, straps[net] - 0.5, east, straps[net] + 0.5)
    for net in ("voutp", "voutn"):
        drawing.via_stack("metal3", "metal5", east - 2.0, straps[net])
        drawing.port(net, "metal3", east - 2.5, straps[net] - 0.5, east, straps[net] + 0.5)
    return cell


OTA2_DEVICES = {
    # name: kind, w, l, ng, drain, gate, source
    "msp": ("nmos", 40, 2, 20, "voutp", "ibias", "vss_outp"),
    "msn": ("nmos", 40, 2, 20, "voutn", "ibias", "vss_outn"),
    "mbias": ("nmos", 4, 2, 2, "ibias", "ibias", "vss"),
    "mpsink": ("nmos", 4, 2, 2, "pbias", "ibias", "vss"),
    "mtp1": ("nmos", 3, 2, 1, "source_p", "ibias", "vss"),
    "mtp2": ("nmos", 3, 2, 1, "source_p", "ibias", "vss"),
    "mtn1": ("nmos", 3, 2, 1, "source_n", "ibias", "vss"),
    "mtn2": ("nmos", 3, 2, 1, "source_n", "ibias", "vss"),
    "met": ("nmos", 6, 2, 3, "cm_tail", "ibias", "vss"),
    "mip1": ("nmos", 5, 2, 1, "drain_p", "vinp", "source_p"),
    "mip2": ("nmos", 5, 2, 1, "drain_p", "vinp", "source_p"),
    "min1": ("nmos", 5, 2, 1, "drain_n", "vinn", "source_n"),
    "min2": ("nmos", 5, 2, 1, "drain_n", "vinn", "source_n"),
    "dummy": ("nmos", 5, 2, 1, "vss", "vss", "vss"),
    "mer": ("nmos", 2, 1, 1, "cm_ref", "vcm", "cm_tail"),
    "mes": ("nmos", 2, 1, 1, "cm_ctrl", "cm_sense", "cm_tail"),
    "mlp1": ("pmos", 1.5, 4, 1, "drain_p", "pbias", "vdd"),
    "mlp2": ("pmos", 1.5, 4, 1, "drain_p", "pbias", "vdd"),
    "mln1": ("pmos", 1.5, 4, 1, "drain_n", "pbias", "vdd"),
    "mln2": ("pmos", 1.5, 4, 1, "drain_n", "pbias", "vdd"),
    "mcp1": ("pmos", 0.5, 2, 1, "drain_p", "cm_ctrl", "vdd"),
    "mcp2": ("pmos", 0.5, 2, 1, "drain_p", "cm_ctrl", "vdd"),
    "mcn1": ("pmos", 0.5, 2, 1, "drain_n", "cm_ctrl", "vdd"),
    "mcn2": ("pmos", 0.5, 2, 1, "drain_n", "cm_ctrl", "vdd"),
    "mpbias": ("pmos", 4, 4, 4, "pbias", "pbias", "vdd"),
    "mop": ("pmos", 12, 0.5, 2, "voutp", "drain_p", "vdd_outp"),
    "mon": ("pmos", 12, 0.5, 2, "voutn", "drain_n", "vdd_outn"),
    "mdr": ("pmos", 1, 2, 1, "cm_ref", "cm_ref", "vdd"),
    "mdc": ("pmos", 1, 2, 1, "cm_ctrl", "cm_ctrl", "vdd"),
}


def draw_ota2(layout, port_y):
    cell = layout.create_cell("ota2")
    drawing = Drawing(layout, cell)
    wiring = Wiring(drawing)
    left = 8.0
    right = left + 60.0
    centre = (left + right) / 2

    def device_width(name):
        kind, w, l, ng = OTA2_DEVICES[name.split("#")[0]][:4]
        return 0.3 + ng * (l + 0.38)

    def row(names, y, start=None, gap=GAP):
        # devices left to right, centred on the axis unless a start is given
        widths = [device_width(name) for name in names]
        span = sum(widths) + gap * (len(widths) - 1)
        x = centre - span / 2 if start is None else start
        placed = {}
        for name, width in zip(names, widths):
            kind, w, l, ng, drain, gate, source = OTA2_DEVICES[name.split("#")[0]]
            dummy = name.startswith("dummy")
            placed[name] = mos(drawing, kind, w, l, ng, x, y, diode=(drain == gate and not dummy), dummy=dummy)
            placed[name]["x"] = x
            x += width + gap
        return placed

    def connect(placed, below, above):
        # sources to the channel below (None: onto the tap bar), drains and gates to the channel above
        for name, device in placed.items():
            kind, w, l, ng, drain, gate, source = OTA2_DEVICES[name.split("#")[0]]
            if below is None:
                x = device["x"]
                drawing.rect("metal1", x + 0.07, device["bottom"] - 1.0, x + device["width"] - 0.07, device["bottom"])
            else:
                wiring.riser(below, source, *device["source"])
            if name.startswith("dummy"):
                continue
            wiring.riser(above, gate, *device["gate"])
            if drain != gate:
                wiring.riser(above, drain, *device["drain"])

    # nmos region: sinks, then tails and bias, then the input quad with the cm pair
    nmos_bottom = 2.0
    n1 = row(["msp"], 3.2)
    wiring.channel("1", ["voutp", "ibias", "vss_outp", "vss_outn"], 7.9)
    n2 = row(["msn"], 11.4)
    wiring.channel("2", ["voutn", "ibias", "vss"], 15.7)
    tails = ["mtp1", "mtn1", "mtn2", "mtp2"]
    n3 = row(tails, 19.2)
    tail_left = n3["mtp1"]["x"]
    tail_right = n3["mtp2"]["x"] + n3["mtp2"]["width"]
    n3.update(row(["mbias", "mpsink"], 19.2, start=tail_left - 2 * (device_width("mbias") + GAP)))
    n3.update(row(["met"], 19.2, start=tail_right + GAP))
    wiring.channel("3", ["ibias", "pbias", "source_p", "source_n", "cm_tail", "vss"], 23.8)
    quad_a = ["dummy#1", "mip1", "min1", "dummy#2"]
    n4 = row(quad_a, 30.2)
    quad_left = n4["dummy#1"]["x"]
    quad_right = n4["dummy#2"]["x"] + n4["dummy#2"]["width"]
    n4.update(row(["mer"], 30.2, start=quad_left - 1.5 - device_width("mer")))
    n4.update(row(["mes"], 30.2, start=quad_right + 1.5))
    wiring.channel("4", ["vinp", "vinn", "vcm", "cm_sense", "drain_p", "drain_n", "cm_ref", "cm_ctrl",
                         "source_p", "source_n", "vss"], 37.8)
    n5 = row(["dummy#3", "min2", "mip2", "dummy#4"], 49.0)
    wiring.channel("5", ["drain_p", "drain_n", "vinp", "vinn"], 56.6)
    nmos_top = 60.2
    # the sinks' sources stay off the tap ring, on supply ports of their own
    connect(n1, "1", "1")
    connect(n2, "1", "2")
    connect(n3, "2", "3")
    connect(n4, "3", "4")
    connect(n5, "4", "5")

    # pmos region: both first-stage loads in one nested abba row, then the second stage and the diodes
    pmos_bottom = 63.7
    p1 = row(["mcp1", "mcn1", "mlp1", "mln1", "mln2", "mlp2", "mcn2", "mcp2"], 64.9)
    wiring.channel("6", ["drain_p", "drain_n", "pbias", "cm_ctrl", "vdd", "vdd_outp", "vdd_outn"], 69.0)
    p2 = row(["mdr", "mop", "mon", "mdc"], 76.2)
    p2.update(row(["mpbias"], 76.2, start=left + 1.0))
    wiring.channel("7", ["voutp", "voutn", "drain_p", "drain_n", "cm_ref", "cm_ctrl", "pbias"], 84.8)
    pmos_top = 91.4
    connect(p1, None, "6")
    connect(p2, "6", "7")

    # taps: ptap1 ring around the nmos rows, ntap1 ring inside the n-well
    drawing.tap_ring("ptap1", left, nmos_bottom, right, nmos_top)
    drawing.tap_ring("ntap1", left, pmos_bottom, right, pmos_top)
    drawing.rect("nwell", left - TAP - 0.5, pmos_bottom - TAP - 0.5, right + TAP + 0.5, pmos_top + TAP + 0.5)
    # a tap bar across the middle of the nmos region, because the quad lies beyond the latch-up distance of the ring
    drawing.place(drawing.pcell("ptap1", w="%.3fu" % (right - left - 1.0), l="0.6u"), left + 0.5, 26.0)
    for channel in ("2", "3", "4"):
        y = wiring.tracks[(channel, "vss")][0]
        drawing.via_stack("metal1", "metal3", left - TAP / 2, y)
        wiring.reach(channel, "vss", left - TAP / 2)
    y = wiring.tracks[("6", "vdd")][0]
    drawing.via_stack("metal1", "metal3", left - TAP / 2, y)
    wiring.reach("6", "vdd", left - TAP / 2)

    # passives east of the rings: resistor row with its ends below it, capacitor column beside it
    passive_x = right + TAP + 4.0
    wiring.channel("8", ["cm_sense", "voutp", "source_p", "drain_p", "drain_n", "source_n", "voutn"], 29.9)
    wiring.channel("z", ["zero_p", "zero_n"], 27.9)
    sequence = ["Zp", "Zp", "Sp", "Sn", "Sp", "Sn", "Sp", "Sn", "R", "R", "R", "R",
                "Sn", "Sp", "Sn", "Sp", "Sn", "Sp", "Zn", "Zn"]
    lengths = {"Zp": RZ_UNIT, "Zn": RZ_UNIT, "Sp": SENSE_UNIT, "Sn": SENSE_UNIT, "R": RS_UNIT}
    first_link = dict.fromkeys(lengths, "top")
    resistor_y = 40.5
    terminal, _, _ = resistor_row(drawing, passive_x, resistor_y, sequence, lengths, first_link)
    ends = {("Zp", 0): ("z", "zero_p"), ("Zp", 1): ("8", "voutp"), ("Zn", 0): ("8", "voutn"),
            ("Zn", 1): ("z", "zero_n"), ("Sp", 0): ("8", "voutp"), ("Sp", 1): ("8", "cm_sense"),
            ("Sn", 0): ("8", "voutn"), ("Sn", 1): ("8", "cm_sense"), ("R", 0): ("8", "source_p"),
            ("R", 1): ("8", "source_n")}
    for (label, end), (channel, net) in ends.items():
        track_y = wiring.tracks[(channel, net)][0]
        x, y = terminal(label, end, y=track_y)
        drawing.via("via1", x, y, 0.19, None, "metal2", 0.05)
        wiring.claim(wiring.risers, "riser", net, x, y, y)
        drawing.via("via2", x, y, 0.19, "metal2", "metal3", 0.1)
        wiring.reach(channel, net, x)
    row_east = passive_x + (len(sequence) + 4) * UNIT_PITCH

    # capacitor column: plates reach west to metal4 lanes, which drop onto the channel below
    lane_x = row_east + 1.5
    column_x = row_east + 11.0
    caps = [("Ccp", CC_SIDE, "drain_p", "zero_p"), ("Ccn", CC_SIDE, "drain_n", "zero_n"),
            ("Csp", CS_SIDE, "voutp", "cm_sense"), ("Csn", CS_SIDE, "voutn", "cm_sense")]
    y = resistor_y
    lane = 0
    for name, side, top_net, bottom_net in caps:
        drawing.place(drawing.pcell("cmim", w="%gu" % side, l="%gu" % side), column_x, y)
        for net, plate in ((bottom_net, "bottom"), (top_net, "top")):
            x = lane_x + lane * 1.0
            lane += 1
            channel = "z" if net.startswith("zero") else "8"
            track_y = wiring.tracks[(channel, net)][0]
            if plate == "bottom":
                pin_y = y + 0.25 * side
                drawing.rect("metal5", x - 0.3, pin_y - 0.6, column_x, pin_y + 0.6)
                drawing.via("via4", x, pin_y, 0.19, None, "metal4", 0.1)
            else:
                pin_y = y + 0.75 * side
                drawing.rect("topmetal1", x - 0.82, pin_y - 0.82, column_x + 1.0, pin_y + 0.82)
                drawing.via_stack("metal4", "topmetal1", x, pin_y)
            wiring.claim(wiring.spines, "lane", net, x, track_y, pin_y)
            drawing.vwire("metal4", x, track_y - 0.2, pin_y + 0.2, SPINE)
            drawing.via("via3", x, track_y, 0.19, "metal3", "metal4", 0.1)
            wiring.reach(channel, net, x)
        y += side + 1.2 + 3.0

    # spines on metal4, each pair mirrored about the axis
    offsets = {"drain_p": -2, "drain_n": 2, "source_p": -4, "source_n": 4, "vinp": -6, "vinn": 6,
               "voutp": -8, "voutn": 8, "cm_sense": -10, "cm_ref": 10, "cm_ctrl": -12, "pbias": 12,
               "ibias": -14, "vcm": 14, "vdd": 16, "vss_outp": -18, "vss_outn": 18,
               "vdd_outp": -20, "vdd_outn": 20}
    south = 0.0
    south_ports = ("ibias", "vcm", "vdd", "vss_outp", "vss_outn", "vdd_outp", "vdd_outn")
    for net, offset in offsets.items():
        x = centre + offset
        low = south + 0.5 if net in south_ports else port_y.get(net)
        wiring.spine(net, x, low=low, high=port_y.get(net))
        if net in south_ports:
            drawing.via("via3", x, south + 0.5, 0.19, "metal3", "metal4", 0.1)
            drawing.port(net, "metal3", x - 0.5, south, x + 0.5, south + 1.0)
        if net in port_y:
            drawing.via("via3", x, port_y[net], 0.19, "metal3", "metal4", 0.1)
            wiring.stub(net, port_y[net], 0.0, x)
            drawing.port(net, "metal3", 0.0, port_y[net] - 0.2, 1.0, port_y[net] + 0.2)
    vss_x = left - TAP / 2 + 3.0
    drawing.via_stack("metal1", "metal3", vss_x, nmos_bottom - 0.5)
    drawing.port("vss", "metal3", vss_x - 0.5, south, vss_x + 0.5, nmos_bottom - 0.3)
    wiring.finish()
    return cell


def draw_integrator2(layout, ota2, rcdac2):
    cell = layout.create_cell("integrator2")
    drawing = Drawing(layout, cell)

    # rcdac2 to the west, ota2 east of a short channel, so each wire between them is one jog
    west_ports = find_ports(rcdac2)
    east_ports = find_ports(ota2)
    rcdac2_east = rcdac2.dbbox().right
    channel = 8.0
    ota2_x = rcdac2_east + channel
    ota2_y = snap(west_ports["vgn"][1].y - east_ports["vinn"][1].y + 1.5)
    cell.insert(pya.DCellInstArray(rcdac2.cell_index(), pya.DTrans(0, 0)))
    cell.insert(pya.DCellInstArray(ota2.cell_index(), pya.DTrans(ota2_x, ota2_y)))

    def west(name):
        return west_ports[name][1]

    def east(name):
        point = east_ports[name][1]
        return pya.DPoint(point.x + ota2_x, point.y + ota2_y)

    # summing nodes and outputs: metal3 across, metal4 in the channel
    joins = (("vgp", "vinp", 2.0, None), ("voutn", "voutn", 3.0, "x2n"),
             ("voutp", "voutp", 5.0, "x2p"), ("vgn", "vinn", 6.0, None))
    for source, target, offset, label in joins:
        start, end = west(source), east(target)
        column = rcdac2_east + offset
        drawing.hwire("metal3", start.x, column + 0.2, start.y, 0.4)
        drawing.vwire("metal4", column, min(start.y, end.y) - 0.2, max(start.y, end.y) + 0.2, 0.4)
        drawing.hwire("metal3", column - 0.2, end.x, end.y, 0.4)
        drawing.via("via3", column, start.y, 0.19, "metal3", "metal4", 0.1)
        drawing.via("via3", column, end.y, 0.19, "metal3", "metal4", 0.1)
        if label:
            drawing.port(label, "metal3", column + 0.6, end.y - 0.2, column + 1.6, end.y + 0.2)
        else:
            drawing.label("sum2p" if source == "vgp" else "sum2n", "metal3", column + 1.0, end.y)

    # supplies: both leaves' pads joined under the block, vdd on one strap and vss on the other
    bottom = min(0.0, ota2_y)
    straps = {"vdd": bottom - 4.0, "vss": bottom - 6.0}
    right = max(east(net).x for net in ("vdd", "vdd_outp", "vdd_outn", "vss_outp", "vss_outn")) + 1.0
    for net, y in straps.items():
        drawing.hwire("metal3", west(net).x - 1.0, right, y, 1.0)
        pad = west(net)
        drawing.vwire("metal2", pad.x, y - 0.3, pad.y, 0.3)
        drawing.via("via2", pad.x, y, 0.19, "metal2", "metal3", 0.1)
        pad = east(net)
        drawing.vwire("metal4", pad.x, y - 0.3, pad.y, 0.4)
        drawing.via("via3", pad.x, y, 0.19, "metal3", "metal4", 0.1)
        drawing.via("via3", pad.x, pad.y, 0.19, "metal3", "metal4", 0.1)
        drawing.port(net, "metal3", west(net).x - 1.0, y - 0.5, west(net).x, y + 0.5)

    # ota2's output stage takes its supplies from the straps through ports of its own
    for net, strap in (("vdd_outp", "vdd"), ("vdd_outn", "vdd"), ("vss_outp", "vss"), ("vss_outn", "vss")):
        pad = east(net)
        drawing.vwire("metal4", pad.x, straps[strap] - 0.3, pad.y, 0.4)
        drawing.via("via3", pad.x, straps[strap], 0.19, "metal3", "metal4", 0.1)
        drawing.via("via3", pad.x, pad.y, 0.19, "metal3", "metal4", 0.1)

    # ports of the block on the leaves' pads
    for name in ("vinp", "vinn", "vrefp", "vrefn", "d", "db", "hp", "hpb", "hn", "hnb", "hz", "hzb"):
        metal, point = west_ports[name]
        drawing.port(name, metal, point.x - 0.2, point.y - 0.2, point.x + 0.2, point.y + 0.2)
    for name in ("vcm", "ibias"):
        metal = east_ports[name][0]
        point = east(name)
        drawing.port(name, metal, point.x - 0.2, point.y - 0.2, point.x + 0.2, point.y + 0.2)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    rcdac2 = draw_rcdac2(layout)
    ota2 = draw_ota2(layout, {"vinn": 4.5, "voutp": 12.5, "voutn": 65.0, "vinp": 78.0})
    integrator2 = draw_integrator2(layout, ota2, rcdac2)
    write_cells(layout, [ota2, rcdac2, integrator2])
