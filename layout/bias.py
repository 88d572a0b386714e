import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import Drawing, new_layout, write_cells  # noqa: E402

RISER = 0.3
TRACK = 0.4
TRACK_PITCH = 1.0
RISER_CLEARANCE = 0.8
DEVICE_GAP = 1.0
TAP = 1.0

RB_LENGTH = 57.33
RB_PITCH = 2.0


class Wiring:
    """Metal2 risers from device terminals to Metal3 tracks, with a check that no two nets touch."""

    def __init__(self, drawing):
        self.drawing = drawing
        self.risers = []
        self.tracks = {}

    def track(self, channel, net, y):
        self.tracks[(channel, net)] = [y, None, None]

    def reach(self, channel, net, x):
        entry = self.tracks[(channel, net)]
        entry[1] = x if entry[1] is None else min(entry[1], x)
        entry[2] = x if entry[2] is None else max(entry[2], x)

    def riser(self, channel, net, x, y, from_metal1=True):
        track_y = self.tracks[(channel, net)][0]
        low, high = min(y, track_y), max(y, track_y)
        for other_net, other_x, other_low, other_high in self.risers:
            apart = abs(other_x - x) >= RISER_CLEARANCE or high < other_low - 0.5 or low > other_high + 0.5
            if other_net != net and not apart:
                raise RuntimeError("riser of %s at x %.2f meets %s" % (net, x, other_net))
        self.risers.append((net, x, low, high))

        drawing = self.drawing
        if from_metal1:
            drawing.via("via1", x, y, 0.19, "metal1", "metal2", 0.05)
        drawing.vwire("metal2", x, low - RISER / 2, high + RISER / 2, RISER)
        drawing.via("via2", x, track_y, 0.19, "metal2", "metal3", 0.1)
        self.reach(channel, net, x)

    def spine(self, x, net, channels, low=None, high=None, width=0.4):
        # metal2 column outside the tap rings that joins one net's tracks in several channels
        ys = [self.tracks[(channel, net)][0] for channel in channels]
        low = min(ys) if low is None else low
        high = max(ys) if high is None else high
        self.drawing.vwire("metal2", x, low - width / 2, high + width / 2, width)
        for channel in channels:
            self.drawing.via("via2", x, self.tracks[(channel, net)][0], 0.19, "metal2", "metal3", 0.1)
            self.reach(channel, net, x)

    def draw_tracks(self):
        for (channel, net), (y, low, high) in self.tracks.items():
            if low is None:
                raise RuntimeError("track %s in channel %s reaches nothing" % (net, channel))
            self.drawing.hwire("metal3", low - TRACK / 2, high + TRACK / 2, y, TRACK)


def mos(drawing, kind, w, l, ng, x0, y0, diode=False):
    # kit PCell with sources below, drains and the gate strap above; returns its terminal points
    finger = w / ng
    pitch = l + 0.38
    width = 0.3 + ng * pitch
    drawing.place(drawing.pcell(kind, w="%gu" % w, l="%gu" % l, ng=str(ng)), x0, y0)
    strips = [x0 + 0.07 + index * pitch for index in range(ng + 1)]
    sources = strips[0::2]
    drains = strips[1::2]
    top = y0 + finger

    # source and drain combs
    for strip in sources:
        drawing.rect("metal1", strip, y0 - 0.9, strip + 0.16, y0)
    drawing.rect("metal1", x0 + 0.07, y0 - 0.9, x0 + width - 0.07, y0 - 0.5)
    for strip in drains:
        drawing.rect("metal1", strip, top, strip + 0.16, top + 0.9)
    drain_left = max(x0 + 0.07, drains[0] - 1.0)
    drain_right = min(x0 + width - 0.07, drains[-1] + 1.16)
    drawing.rect("metal1", drain_left, top + 0.5, drain_right, top + 0.9)

    # gate strap and contacts
    gate_left = x0 + 0.34
    gate_right = x0 + 0.34 + (ng - 1) * pitch + l
    drawing.rect("gatpoly", gate_left, top + 0.18, gate_right, top + 1.75)
    bus_right = max(gate_right, drains[-1] + 0.16) if diode else gate_right
    drawing.rect("metal1", gate_left, top + 1.25, bus_right, top + 1.65)
    count = int((gate_right - gate_left - 0.3) / 0.5) + 1
    start = (gate_left + gate_right) / 2 - (count - 1) * 0.25
    for index in range(count):
        drawing.square("cont", start + index * 0.5, top + 1.45, 0.16)
    if kind == "pmos":
        drawing.rect("psd", x0 - 0.18, y0 - 0.3, x0 + width + 0.18, top + 1.85)
    if diode:
        for strip in drains:
            drawing.rect("metal1", strip, top + 0.5, strip + 0.16, top + 1.65)

    return {
        "x": x0,
        "width": width,
        "source": (x0 + 0.3, y0 - 0.7),
        "drain": (drains[0] + 0.08, top + 0.7),
        "gate": (gate_left + (0.66 if ng == 1 else 1.16), top + 1.45),
        "top": top + 1.75,
    }


def row_positions(widths, centre):
    span = sum(widths) + DEVICE_GAP * (len(widths) - 1)
    x = centre - span / 2
    positions = []
    for width in widths:
        positions.append(x)
        x += width + DEVICE_GAP
    return positions


def draw_bias(layout):
    cell = layout.create_cell("bias")
    drawing = Drawing(layout, cell)
    wiring = Wiring(drawing)

    # floor plan: spines west of the rings, the vdd column east of them
    spine_x = {"pbias": 0.6, "ncas": 1.6, "start": 2.6, "vss": 3.6}
    left = 5.6
    right = left + 64.4
    centre = (left + right) / 2
    vdd_x = right + TAP + 1.0
    east = vdd_x + 1.0

    # nmos region, from the resistor row up
    nmos_bottom = 1.0
    rb_y = [nmos_bottom + 1.2 + index * RB_PITCH for index in range(3)]
    channel_a = rb_y[-1] + 1.6
    wiring.track("a", "src", channel_a)
    wiring.track("a", "vss", channel_a + TRACK_PITCH)
    row1_y = channel_a + TRACK_PITCH + 2.0
    row1_top = row1_y + 5.0 + 1.75
    channel_b = row1_top + 0.8
    for index, net in enumerate(("nbias", "kd", "vss")):
        wiring.track("b", net, channel_b + index * TRACK_PITCH)
    row2_y = channel_b + 2 * TRACK_PITCH + 1.7
    row2_top = row2_y + 5.0 + 1.75
    nmos_top = row2_top + 0.8

    # pmos region above, in one n-well
    channel_c = row2_top + 0.6
    for index, net in enumerate(("ncas", "pbias", "start")):
        wiring.track("c", net, channel_c + index * TRACK_PITCH)
    pmos_bottom = nmos_top + TAP + 2.0 + TAP
    pmos_y = pmos_bottom + 1.2
    pmos_top = pmos_y + 4.0 + 1.85
    channel_d = pmos_top + 0.6
    for index, net in enumerate(("pbias", "ncas", "ibias1", "ibias2", "start", "vss")):
        wiring.track("d", net, channel_d + index * TRACK_PITCH)
    pullup_y = channel_d + 5 * TRACK_PITCH + 1.9
    pmos_upper = pullup_y + 0.405 + 1.0

    # rb as three series units lying east-west, the top unit's west end on src
    rppd = drawing.pcell("rppd", w="0.5u", l="%gu" % RB_LENGTH, b="0")
    rb_left = centre - (RB_LENGTH + 0.86) / 2
    heads = []
    for y in rb_y:
        drawing.place(rppd, rb_left + 0.43 + RB_LENGTH, y - 0.25, rotation=90)
        heads.append(((rb_left + 0.15, y), (rb_left + RB_LENGTH + 0.71, y)))
    (west0, east0), (west1, east1), (west2, east2) = heads
    drawing.rect("metal1", east1[0] - 0.15, east1[1] - 0.23, east2[0] + 0.15, east2[1] + 0.23)
    drawing.rect("metal1", west0[0] - 0.15, west0[1] - 0.23, west1[0] + 0.15, west1[1] + 0.23)
    drawing.hwire("metal1", east0[0] - 0.15, right + 0.5, east0[1], 0.46)
    wiring.riser("a", "src", west2[0], west2[1])

    # k row: four k devices around the unit diode, one centroid
    row1 = {}
    for name, x in zip(("k1", "k2", "n1", "k3", "k4"), row_positions([9.06] * 5, centre)):
        row1[name] = mos(drawing, "nmos", 10, 4, 2, x, row1_y, diode=(name == "n1"))
    for name, device in row1.items():
        if name == "n1":
            wiring.riser("a", "vss", *device["source"])
            wiring.riser("b", "nbias", *device["gate"])
        else:
            wiring.riser("a", "src", *device["source"])
            wiring.riser("b", "nbias", *device["gate"])
            wiring.riser("b", "kd", *device["drain"])

    # cascode row: six cascode halves around the two cascode-diode halves, start-up devices at the ends
    order = ["ms3", "c1a", "c2a", "c3a", "d1a", "d1b", "c3b", "c2b", "c1b", "ms2"]
    widths = [2.68] + [4.68] * 8 + [9.06]
    row2 = {}
    for name, width, x in zip(order, widths, row_positions(widths, centre)):
        if name == "ms3":
            row2[name] = mos(drawing, "nmos", 0.5, 2, 1, x, row2_y)
        elif name == "ms2":
            row2[name] = mos(drawing, "nmos", 10, 4, 2, x, row2_y)
        else:
            row2[name] = mos(drawing, "nmos", 5, 4, 1, x, row2_y, diode=name.startswith("d"))
    for name, device in row2.items():
        if name == "ms3":
            wiring.riser("b", "nbias", *device["source"])
            wiring.riser("c", "start", *device["gate"])
            wiring.riser("c", "pbias", *device["drain"])
        elif name == "ms2":
            wiring.riser("b", "vss", *device["source"])
            wiring.riser("c", "ncas", *device["gate"])
            wiring.riser("c", "start", *device["drain"])
        elif name.startswith("d"):
            wiring.riser("b", "nbias", *device["source"])
            wiring.riser("c", "ncas", *device["gate"])
        else:
            wiring.riser("b", "kd", *device["source"])
            wiring.riser("c", "ncas", *device["gate"])
            wiring.riser("c", "pbias", *device["drain"])

    # pmos row: mirror halves in the middle, outputs around them, one centroid for all four groups
    order = ["o1a", "o2a", "p1a", "p2a", "p2b", "p1b", "o2b", "o1b"]
    widths = [9.06 if name.startswith("o") else 4.68 for name in order]
    row3 = {}
    for name, width, x in zip(order, widths, row_positions(widths, centre)):
        if name.startswith("o"):
            row3[name] = mos(drawing, "pmos", 8, 4, 2, x, pmos_y)
        else:
            row3[name] = mos(drawing, "pmos", 4, 4, 1, x, pmos_y, diode=name.startswith("p2"))
        # sources straight down onto the n-tap bar
        drawing.rect("metal1", x + 0.07, pmos_bottom - 0.5, x + width - 0.07, pmos_y - 0.5)
    for name, device in row3.items():
        wiring.riser("d", "pbias", *device["gate"])
        if name.startswith("o1"):
            wiring.riser("d", "ibias1", *device["drain"])
        elif name.startswith("o2"):
            wiring.riser("d", "ibias2", *device["drain"])
        elif name.startswith("p1"):
            wiring.riser("d", "ncas", *device["drain"])

    # start-up pull-up, gate tapped below its west end
    pullup_x = left + 1.0
    drawing.place(drawing.pcell("pmos", w="0.15u", l="50u", ng="1"), pullup_x, pullup_y)
    drawing.rect("psd", pullup_x - 0.18, pullup_y - 1.6, pullup_x + 51.0, pullup_y + 0.525)
    drawing.rect("gatpoly", pullup_x + 1.0, pullup_y - 1.3, pullup_x + 2.0, pullup_y - 0.1)
    drawing.square("cont", pullup_x + 1.5, pullup_y - 0.9, 0.16)
    drawing.square("metal1", pullup_x + 1.5, pullup_y - 0.9, 0.36)
    wiring.riser("d", "vss", pullup_x + 1.5, pullup_y - 0.9)
    drawing.rect("metal1", left - 0.5, pullup_y + 0.02, pullup_x + 0.23, pullup_y + 0.28)
    drain_x = pullup_x + 50.59
    drawing.rect("metal1", drain_x - 0.145, pullup_y - 0.9, drain_x + 0.145, pullup_y + 0.28)
    wiring.riser("d", "start", drain_x, pullup_y - 0.7)

    # taps: ptap1 ring around the nmos rows, ntap1 ring inside the n-well
    drawing.tap_ring("ptap1", left, nmos_bottom, right, nmos_top)
    drawing.tap_ring("ntap1", left, pmos_bottom, right, pmos_upper)
    drawing.rect("nwell", left - TAP - 0.5, pmos_bottom - TAP - 0.5, right + TAP + 0.5, pmos_upper + TAP + 0.5)

    # vss tracks onto the ptap1 ring, the rest onto the spines
    for channel in ("a", "b"):
        y = wiring.tracks[(channel, "vss")][0]
        drawing.via_stack("metal1", "metal3", left - TAP / 2, y)
    wiring.spine(spine_x["vss"], "vss", ["a", "b", "d"], low=0.0)
    for net in ("pbias", "ncas", "start"):
        wiring.spine(spine_x[net], net, ["c", "d"])

    # outputs to the west and east edges
    wiring.reach("d", "ibias1", 0.0)
    wiring.reach("d", "ibias2", east)
    wiring.draw_tracks()
    y = wiring.tracks[("d", "ibias1")][0]
    drawing.port("ibias1", "metal3", 0.0, y - 0.5, 1.0, y + 0.5)
    y = wiring.tracks[("d", "ibias2")][0]
    drawing.port("ibias2", "metal3", east - 1.0, y - 0.5, east, y + 0.5)

    # supplies at the south edge
    vdd_tap_y = round((pmos_bottom + pmos_upper) / 2, 2)
    drawing.hwire("metal1", right + 0.2, vdd_x + 0.3, vdd_tap_y, 0.6)
    drawing.via("via1", vdd_x, vdd_tap_y, 0.19, "metal1", "metal2", 0.05)
    drawing.vwire("metal2", vdd_x, 0.0, vdd_tap_y + 0.3, 0.6)
    drawing.port("vdd", "metal2", vdd_x - 0.5, 0.0, vdd_x + 0.5, 1.0)
    drawing.port("vss", "metal2", spine_x["vss"] - 0.5, 0.0, spine_x["vss"] + 0.5, 1.0)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    write_cells(layout, [draw_bias(layout)])
