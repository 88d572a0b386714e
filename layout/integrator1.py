import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from primitives import PIN_LAYERS, Drawing, find_ports, new_layout, write_cells  # noqa: E402

WIRE = 0.4
TRACK_PITCH = 1.6
VERTICAL_PITCH = 0.8
# verticals of other nets kept this far apart, because long neighbours couple several fF
VERTICAL_GAP = 0.8
TAP = 1.0
ROW_GAP = 1.2


class Pin:
    def __init__(self, net, x, y, low, high, jog=False, preferred=None):
        self.net = net
        self.preferred = preferred
        self.x = x
        self.y = y
        self.low = low
        self.high = high
        self.jog = jog


class Block:
    def __init__(self, width, bottom, top, draw):
        self.width = width
        self.bottom = bottom
        self.top = top
        self.draw = draw


class OtaRows:
    """Rows of devices whose pins reach a band of horizontal tracks through allocated verticals."""

    def __init__(self, layout, name):
        self.drawing = Drawing(layout, layout.create_cell(name))
        self.cell = self.drawing.cell
        self.pins = []
        self.verticals = []
        self.metal2 = []

    def pcell(self, name, x, y, rotation=0, **params):
        pcell = self.drawing.pcell(name, **params)
        return pcell, self.drawing.place(pcell, x, y, rotation)

    def pin(self, net, x, y, low, high, jog=False, preferred=None):
        # pins are kept in cell coordinates, so a mirrored block's pins swap their low and high ends
        trans = self.drawing.trans
        place = trans * pya.DPoint(x if x is not None else low, y)
        low, high = sorted((trans * pya.DPoint(low, y)).x for low in (low, high))
        if preferred is not None:
            preferred = (trans * pya.DPoint(preferred, y)).x
        self.pins.append(Pin(net, place.x if x is not None else None, place.y, low, high, jog, preferred))

    def mirrored(self, block):
        # the block's mirror image in the same place
        def draw(x0, y0):
            with self.drawing.transformed(pya.DCplxTrans(1, 180, True, 2 * x0 + block.width, 0)):
                block.draw(x0, y0)

        return Block(block.width, block.bottom, block.top, draw)

    # devices

    def mos(self, kind, w, l, ng, drain, gate, source, dummy=False, extra=0.0):
        finger = w / ng
        pitch = l + 0.38
        width = 0.3 + ng * pitch + extra

        def draw(x0, y0):
            self.pcell(kind, x0, y0, w="%gu" % w, l="%gu" % l, ng=str(ng))
            strips = [x0 + 0.07 + i * pitch for i in range(ng + 1)]
            gate_left = x0 + 0.34
            gate_right = x0 + 0.34 + (ng - 1) * pitch + l
            left = x0 - 0.6 if dummy else x0 + 0.07

            # source bus below, drain bus above
            for index, strip in enumerate(strips):
                if index % 2 == 0:
                    self.drawing.rect("metal1", strip, y0 - 0.9, strip + 0.16, y0)
                else:
                    self.drawing.rect("metal1", strip, y0 + finger, strip + 0.16, y0 + finger + 0.9)
            self.drawing.rect("metal1", left, y0 - 0.9, x0 + width - 0.07, y0 - 0.5)
            # drain bus kept short, because it crosses the gate strap
            drain_strips = strips[1::2]
            drain_left = left if dummy else max(x0 + 0.07, drain_strips[0] - 1.0)
            drain_right = min(x0 + width - 0.07, drain_strips[-1] + 1.16 + extra)
            self.drawing.rect("metal1", drain_left, y0 + finger + 0.5, drain_right, y0 + finger + 0.9)

            # gate strap and contacts
            self.drawing.rect("gatpoly", gate_left, y0 + finger + 0.18, gate_right, y0 + finger + 1.75)
            gate_bus_left = left if dummy else gate_left
            self.drawing.rect("metal1", gate_bus_left, y0 + finger + 1.25, gate_right + extra, y0 + finger + 1.65)
            count = int((gate_right - gate_left - 0.3) / 0.5) + 1
            start = (gate_left + gate_right) / 2 - (count - 1) * 0.25
            for index in range(count):
                self.drawing.square("cont", start + index * 0.5, y0 + finger + 1.45, 0.16)
            if kind == "pmos":
                self.drawing.rect("psd", x0 - 0.18, y0 - 0.3, x0 + width + 0.18, y0 + finger + 1.85)

            if dummy:
                self.drawing.rect("metal1", x0 - 0.6, y0 - 0.9, x0 - 0.2, y0 + finger + 1.65)
                self.pin(source, None, y0 - 0.7, left + 0.2, x0 + width - 0.3)
                return
            # gate and source taps kept apart from the drain tap, to avoid parallel verticals
            self.pin(source, None, y0 - 0.7, left + 0.2, x0 + width - 0.3, preferred=x0 + 0.85 * width)
            self.pin(drain, None, y0 + finger + 0.7, drain_left + 0.2, drain_right - 0.2)
            self.pin(gate, None, y0 + finger + 1.45, gate_left + 0.2, gate_right + extra - 0.2,
                     preferred=x0 + 0.15 * width)

        return Block(width, -0.9, finger + 1.85, draw)

    def resistor_bank(self, rows):
        pitch = 2.0
        longest = max(row[0] for row in rows)

        def draw(x0, y0):
            heads = []
            for index, (length, left_net, right_net, link) in enumerate(rows):
                y = y0 + index * pitch
                pcell, _ = self.pcell("rppd", x0 + 0.61 + length, y, 90, w="0.5u", l="%gu" % length, b="0")
                trans = pya.DCplxTrans(1, 90, False, x0 + 0.61 + length, y)
                boxes = [trans * shape.dbbox() for shape in
                         pcell.shapes(self.drawing.layer(PIN_LAYERS["metal1"])).each()]
                boxes.sort(key=lambda box: box.left)
                heads.append(boxes)
                left, right = boxes
                cy = left.center().y

                # landing stubs beyond each head
                self.drawing.rect("metal1", left.left - 0.6, left.bottom, left.right, left.top)
                self.drawing.rect("metal1", right.left, right.bottom, right.right + 0.6, right.top)
                if left_net:
                    self.pin(left_net, left.left - 0.35, cy, left.left - 40, left.left - 0.35, jog=True)
                if right_net:
                    self.pin(right_net, right.right + 0.35, cy, right.right + 0.35, right.right + 40, jog=True)
                if link and index > 0:
                    below = heads[index - 1][0 if link == "left" else 1]
                    here = boxes[0 if link == "left" else 1]
                    self.drawing.rect("metal1", here.left, below.bottom, here.right, here.top)

        return Block(longest + 1.2, -0.5, (len(rows) - 1) * pitch + 0.8, draw)

    def capacitor(self, size, top_net, bottom_net):
        plate = size + 1.2

        def draw(x0, y0):
            x = x0 + 0.6
            y = y0 + 5.0
            self.pcell("cmim", x, y, w="%gu" % size, l="%gu" % size)

            # bottom plate tab
            self.drawing.rect("metal5", x - 0.6, y - 2.2, x + 0.4, y)
            self.drawing.via_up("metal4", x - 0.1, y - 1.6, WIRE)
            self.drawing.via_up("metal3", x - 0.1, y - 1.6, WIRE)
            self.pin(bottom_net, x - 0.1, y - 1.6, x - 0.1, x - 0.1)

            # top plate tab down to its own metal5 island
            tab = x + size - 1.7
            self.drawing.rect("topmetal1", tab, y - 4.8, tab + 1.7, y + size)
            self.drawing.rect("metal5", tab + 0.25, y - 4.6, tab + 1.45, y - 3.4)
            self.drawing.square("topvia1", tab + 0.85, y - 4.0, 0.42)
            self.drawing.via_up("metal4", tab + 0.85, y - 4.0, WIRE)
            self.drawing.via_up("metal3", tab + 0.85, y - 4.0, WIRE)
            self.pin(top_net, tab + 0.85, y - 4.0, tab + 0.85, tab + 0.85)

        return Block(plate, 0, size + 5.8, draw)

    # rows and taps

    def region(self, y, rows, left, right, tap, well):
        y_start = y
        strips = []
        for blocks in rows:
            strips.append(y)
            y += TAP + ROW_GAP
            bottom = min(block.bottom for _, block in blocks)
            top = max(block.top for _, block in blocks)
            for x, block in blocks:
                block.draw(left + TAP + ROW_GAP + x, y - bottom)
            y += top - bottom + ROW_GAP
        strips.append(y)
        y_end = y + TAP

        for strip in strips:
            self.tap(tap, left, strip, right - left, TAP)
        for lower, upper in zip(strips, strips[1:]):
            for x in (left, right - TAP):
                self.tap(tap, x, lower + TAP + 0.4, TAP, upper - lower - TAP - 0.8)
        if well:
            self.drawing.rect("nwell", left - 0.5, y_start - 0.5, right + 0.5, y_end + 0.5)
        return y_end

    def tap(self, kind, x, y, width, height):
        self.pcell(kind, x, y, w="%gu" % width, l="%gu" % height)
        net = "vss" if kind == "ptap1" else "vdd"
        if width > height:
            self.pin(net, None, y + height / 2, x + 1.0, x + width - 1.0)

    # wiring

    def allocate(self, pin, y_track, low, high, half=0.2):
        bottom = min(pin.y, y_track) - 0.6
        top = max(pin.y, y_track) + 0.6
        if high < low:
            low = high = (low + high) / 2
        preferred = pin.x if pin.x is not None else (low + high) / 2
        if pin.preferred is not None:
            preferred = pin.preferred
        if pin.x is not None and not pin.jog:
            candidates = [pin.x]
        else:
            steps = int((high - low) / VERTICAL_PITCH) + 1
            inside = sorted((low + step * VERTICAL_PITCH for step in range(steps)),
                            key=lambda x: abs(x - preferred))
            outside = sorted([low - step * VERTICAL_PITCH for step in range(1, 30)]
                             + [high + step * VERTICAL_PITCH for step in range(1, 30)],
                             key=lambda x: min(abs(x - low), abs(x - high)))
            candidates = inside + ([] if pin.jog else outside)
        for x in candidates:
            x = round(x * 200) / 200
            if pin.x is not None:
                anchor = pin.x
            else:
                anchor = min(max(x, low), high)
            jog = (min(anchor, x) - 0.2, pin.y - 0.2, max(anchor, x) + 0.2, pin.y + 0.2)
            clear = all(abs(x - other) >= half + other_half + (0.3 if net == pin.net else VERTICAL_GAP)
                        or top < other_bottom or bottom > other_top
                        for other, other_half, other_bottom, other_top, net in self.verticals)
            if clear and (pin.x is None or pin.jog):
                clear = all(jog[0] > box[2] + 0.3 or jog[2] < box[0] - 0.3 or
                            jog[1] > box[3] + 0.3 or jog[3] < box[1] - 0.3 for box in self.metal2)
            if clear:
                self.verticals.append((x, half, bottom, top, pin.net))
                if pin.x is None or pin.jog:
                    self.metal2.append(jog)
                return x, anchor
        raise RuntimeError("no free vertical for %s at %.2f um" % (pin.net, pin.y))

    def route(self, nets, y_track0, west_ports, north_ports, south_ports, cell_top, mirrors, band):
        tracks = {}
        for index, net in enumerate(nets):
            tracks.setdefault(net, []).append(y_track0 + index * TRACK_PITCH)
        spans = {(net, y): [] for net, ys in tracks.items() for y in ys}

        def nearest(net, y):
            return min(tracks[net], key=lambda track: abs(track - y))

        # edge ports first, so they keep their places; the north ones between the mirrored passives
        axis = sum(band) / 2
        places = [axis - 8.0, axis + 8.0, 80.0, 100.0]
        for net, port_x in zip(north_ports + south_ports, places):
            north = net in north_ports
            y_track = max(tracks[net]) if north else min(tracks[net])
            pad = Pin(net, port_x, cell_top - 1 if north else 1.0, port_x, port_x)
            x, _ = self.allocate(pad, y_track, port_x, port_x, half=1.0)
            y_edge = cell_top if north else 0.0
            self.drawing.rect("metal3", x - WIRE / 2, y_track, x + WIRE / 2, y_edge)
            self.drawing.via_up("metal3", x, y_track, WIRE)
            self.drawing.port(net, "metal3", x - 1, y_edge - 2 if north else 0, x + 1, y_edge if north else 2)
            spans[(net, y_track)].append(x)
        for net in west_ports:
            (y,) = tracks[net]
            self.drawing.via_up("metal3", 1.0, y, WIRE)
            self.drawing.via_up("metal3", 1.5, y, WIRE)
            self.drawing.port(net, "metal3", 0, y - 0.6, 2, y + 0.6)
            spans[(net, y)].append(1.0)

        fixed = [pin for pin in self.pins if pin.x is not None and not pin.jog]
        jogged = [pin for pin in self.pins if pin.jog]
        free = [pin for pin in self.pins if pin.x is None]
        for pin in fixed + jogged + free:
            y = nearest(pin.net, pin.y)
            x, anchor = self.allocate(pin, y, pin.low, pin.high)
            if pin.jog or pin.x is None:
                self.drawing.via_up("metal1", anchor, pin.y, WIRE)
                self.drawing.rect("metal2", anchor, pin.y - WIRE / 2, x, pin.y + WIRE / 2)
                self.drawing.via_up("metal2", x, pin.y, WIRE)
            self.drawing.rect("metal3", x - WIRE / 2, min(pin.y, y) - WIRE / 2, x + WIRE / 2, max(pin.y, y) + WIRE / 2)
            self.drawing.via_up("metal3", x, y, WIRE)
            spans[(pin.net, y)].append(x)

        # a net on several tracks is joined across the band near both ends, and its tracks run the band's width
        for net, ys in tracks.items():
            if len(ys) < 2:
                continue
            for end in band:
                pin = Pin(net, None, min(ys), end, end)
                x, _ = self.allocate(pin, max(ys), end - 8.0, end + 8.0)
                self.drawing.vwire("metal3", x, min(ys) - WIRE / 2, max(ys) + WIRE / 2, WIRE)
                for y in ys:
                    self.drawing.via_up("metal3", x, y, WIRE)
                    spans[(net, y)] += list(band)

        # each track of a mirrored pair spans both halves' pins, so that both meet the same neighbours
        for first, second in mirrors:
            (y_first,), (y_second,) = tracks[first], tracks[second]
            union = spans[(first, y_first)] + spans[(second, y_second)]
            spans[(first, y_first)] = spans[(second, y_second)] = union
        for (net, y), xs in spans.items():
            if xs:
                self.drawing.hwire("metal4", min(xs) - WIRE / 2, max(xs) + WIRE / 2, y, WIRE)


def draw_ota1(layout):
    drawing = OtaRows(layout, "ota1")
    mos = drawing.mos
    left = 5.0
    right = left + 295.0

    def row(*blocks, gap=1.0):
        placed = []
        x = 0.0
        for block in blocks:
            placed.append((x, block))
            x += block.width + gap
        return placed

    def tail(side):
        net = "source_p" if side == "a" else "source_n"
        return mos("nmos", 4, 28, 2, net, "tbias", "vss")

    def tail_row(order):
        return row(*[tail(side) for side in order], gap=0.6)

    def input_unit(side):
        if side == "p":
            return mos("nmos", 30, 6, 3, "drain_p", "vinp", "source_p")
        return mos("nmos", 30, 6, 3, "drain_n", "vinn", "source_n")

    def dummy():
        return mos("nmos", 10, 6, 1, "vss", "vss", "vss", dummy=True)

    def load(side):
        return mos("pmos", 6.75, 24, 5, "drain_" + side, "pbias", "vdd")

    def sink(net, fingers):
        return mos("nmos", 2 * fingers, 2, fingers, net, "ibias", "vss")

    def control(side):
        if side == "p":
            return mos("pmos", 2, 16, 1, "drain_p", "cm_ctrl", "vdd")
        return mos("pmos", 2, 16, 1, "drain_n", "cm_ctrl", "vdd")

    # nmos rows: tails in common centroid (three units of a side in its outer rows, two in its inner),
    # the input quad and cm pair, then the sinks next to the band
    # each sink is drawn as two parallel parts in a checkerboard, so that every vertical from below
    # crosses one part of each output
    nmos_rows = [
        tail_row("ababa"),
        tail_row("babab"),
        tail_row("babab"),
        tail_row("ababa"),
        row(dummy(), input_unit("p"), input_unit("n"), dummy(),
            mos("nmos", 8, 28, 4, "tbias", "tbias", "vss"), gap=1.5),
        row(dummy(), input_unit("n"), input_unit("p"), dummy(),
            mos("nmos", 2, 1, 1, "cm_ref", "vcm", "cm_tail", extra=3.0),
            mos("nmos", 16, 2, 8, "cm_tail", "ibias", "vss"),
            mos("nmos", 2, 1, 1, "cm_ctrl", "cm_sense", "cm_tail", extra=3.0), gap=1.5),
        row(sink("voutp", 53), sink("voutn", 53),
            mos("nmos", 6, 2, 3, "ibias", "ibias", "vss", extra=2.0),
            mos("nmos", 6, 2, 3, "pbias", "ibias", "vss", extra=2.0),
            gap=3.0),
        row(sink("voutn", 52), sink("voutp", 52), gap=3.0),
    ]
    y = drawing.region(4.0, nmos_rows, left, right, "ptap1", False)

    # each pair of inputs and internal nodes on neighbouring tracks between vss shields, the outputs
    # on either side of the inputs, so that both halves meet the same nets and the tracks line up
    # with rcdac1's ports; a band mirrored about its middle gave one half of each pair longer
    # verticals, since a pair's pins all come from the same side
    mirrors = [("vinp", "vinn"), ("voutn", "voutp"), ("source_p", "source_n"), ("drain_p", "drain_n"),
               ("zero_p", "zero_n")]
    nets = ["vss"]
    for pair in mirrors[2:]:
        nets += list(pair) + ["vss"]
    nets += ["tbias", "ibias", "cm_tail", "vcm", "cm_sense", "cm_ref", "cm_ctrl", "pbias", "rs_mid", "vdd"]
    nets += ["vss", "voutn", "vss", "vinp", "vinn", "vss", "voutp", "vss"]
    y_track0 = y + 3.0
    west_ports = ["vinp", "vinn", "voutp", "voutn"]
    y = y_track0 + len(nets) * TRACK_PITCH + 3.0

    # pmos rows, each first-stage pair interdigitated
    pmos_rows = [
        row(load("p"), load("n"), gap=0.8),
        row(load("n"), load("p"), gap=0.8),
        row(control("p"), control("n"), control("n"), control("p"),
            mos("pmos", 20, 0.5, 4, "voutp", "drain_p", "vdd", extra=3.0),
            mos("pmos", 20, 0.5, 4, "voutn", "drain_n", "vdd", extra=3.0),
            mos("pmos", 4.5, 24, 3, "pbias", "pbias", "vdd"),
            mos("pmos", 3, 24, 2, "tbias", "pbias", "vdd"), gap=2.0),
        row(mos("pmos", 14, 16, 7, "cm_ref", "cm_ref", "vdd"),
            mos("pmos", 14, 16, 7, "cm_ctrl", "cm_ctrl", "vdd"), gap=2.0),
    ]
    y = drawing.region(y, pmos_rows, left, right, "ntap1", True) + 3.0

    # passives: each half's resistors side by side in one orientation, caps beside them, and the
    # n half drawn as the mirror image of the p half about the ota's axis
    sense_unit = 291.65 / 5

    def bank(side):
        rows = [(11.4, "zero_" + side, "vout" + side, None), (sense_unit, "vout" + side, None, None)]
        rows += [(sense_unit, None, "cm_sense" if unit == 4 else None, "right" if unit % 2 else "left")
                 for unit in range(1, 5)]
        rows += [(RS_HALF, "source_" + side, "rs_mid", None)]
        return drawing.resistor_bank(rows)

    def half(side):
        return [drawing.capacitor(30.2, "drain_" + side, "zero_" + side),
                drawing.capacitor(5, "vout" + side, "cm_sense"), bank(side)]

    inner = left + TAP + ROW_GAP
    axis = (left + right) / 2
    passives = []
    x = 10.0
    for block, image in zip(half("p"), half("n")):
        passives.append((x, block))
        passives.append((2 * (axis - inner) - x - block.width, drawing.mirrored(image)))
        x += block.width + 8.0
    y = drawing.region(y, [passives], left, right, "ptap1", False)

    cell_top = y + 4.0
    drawing.route(nets, y_track0, west_ports, ["vdd", "vcm"], ["vss", "ibias"], cell_top, mirrors, (left + 2.0, right - 2.0))
    return drawing.cell



RS_HALF = 37.36
UNIT_LENGTH = "48.955u"
UNIT_LENGTH_UM = 48.955
CAP_SIDE_UM = 72.12
CAP_SIDE = "%gu" % CAP_SIDE_UM


def draw_switch(drawing, kind, width, fingers, x, y, mirror_x, flip_y, axis):
    # drawn upright in local coordinates: sources below, drains and gate above
    finger_width = width / fingers
    pcell = drawing.pcell(kind, w="%gu" % width, l="0.13u", ng=str(fingers))

    local = pya.DCplxTrans(1, 0, flip_y, x, y)
    if mirror_x:
        local = pya.DCplxTrans(1, 180, True, 2 * axis, 0) * local
    with drawing.transformed(local):
        drawing.place(pcell, 0, 0)

        strips = [0.07 + 0.51 * index for index in range(fingers + 1)]
        sources = strips[0::2]
        drains = strips[1::2]
        top = finger_width

        # source and drain combs
        for left in sources:
            drawing.rect("metal1", left, -0.9, left + 0.16, 0)
        drawing.rect("metal1", sources[0], -0.9, sources[-1] + 0.16, -0.6)
        for left in drains:
            drawing.rect("metal1", left, top, left + 0.16, top + 1.2)
        drawing.rect("metal1", drains[0], top + 0.9, drains[-1] + 0.16, top + 1.2)

        # gate strap and contact
        last_gate = 0.34 + 0.51 * (fingers - 1)
        drawing.rect("gatpoly", -1.0, top + 0.15, last_gate + 0.13, top + 0.48)
        drawing.rect("cont", -0.73, top + 0.24, -0.57, top + 0.40)
        drawing.rect("metal1", -1.6, top + 0.19, -0.52, top + 0.45)
        drawing.via_up("metal1", -1.3, top + 0.32, 0.29)

    gate = local * pya.DPoint(-1.3, top + 0.32)
    drain = local * pya.DPoint(1.68, top + 1.05)
    source = local * pya.DPoint(sources[0], -0.75)
    return gate, drain, source


def draw_rcdac1(layout):
    cell = layout.create_cell("rcdac1")
    drawing = Drawing(layout, cell)

    # floor plan
    west = 0.0
    south = 0.0
    cap_x = 5.0
    cap_y = 82.0
    gap_column = 6.0
    gap_row = 20.0
    pitch_x = CAP_SIDE_UM + gap_column
    pitch_y = CAP_SIDE_UM + gap_row
    east = cap_x + 3 * pitch_x + CAP_SIDE_UM + 0.6 + 14.0

    row_x = 90.0
    row_y = 7.0
    row_pitch = 2.0
    dummies = 2
    sequence = "ABCDDCBAABCDDCBA"

    # resistor row, every unit in the same orientation
    resistor = drawing.pcell("rppd", w="0.5u", l=UNIT_LENGTH, b="0")
    slots = dummies * 2 + len(sequence)
    for slot in range(slots):
        drawing.place(resistor, row_x + slot * row_pitch, row_y)
    head_low = row_y - 0.43
    head_high = row_y + UNIT_LENGTH_UM + 0.43

    def centre(index):
        return row_x + (index + dummies) * row_pitch + 0.25

    def level_y(level, side):
        if side == "top":
            return head_high + 0.5 + (level - 1) * 1.0
        return head_low - 0.5 - (level - 1) * 1.0

    def stub(index, level, side):
        x = centre(index)
        y = level_y(level, side)
        if side == "top":
            drawing.vwire("metal1", x, head_high - 0.3, y + 0.2, 0.3)
        else:
            drawing.vwire("metal1", x, y - 0.2, head_low + 0.3, 0.3)
        drawing.via("via1", x, y, 0.19, None, None, 0)
        return x, y

    def join(first, second, level, side):
        x1, y = stub(first, level, side)
        x2, _ = stub(second, level, side)
        drawing.hwire("metal2", x1 - 0.2, x2 + 0.2, y, 0.4)

    # dummies at both ends, shorted and tied to a substrate tap
    # a dummy left floating makes the extracted operating point singular
    for first in (0, slots - dummies):
        x = row_x + first * row_pitch
        tap = drawing.pcell("ptap1", w="%.3fu" % ((dummies - 1) * row_pitch + 0.9), l="1u")
        drawing.place(tap, x - 0.2, head_low - 2.5)
        for slot in range(first, first + dummies):
            x = row_x + slot * row_pitch
            drawing.rect("metal1", x + 0.02, head_low - 1.6, x + 0.48, head_high)

    # series links: ends on top, unit pairs alternately below and on top
    positions = {letter: [i for i, c in enumerate(sequence) if c == letter] for letter in "ABCD"}
    outer = {"A": 4, "B": 3, "C": 2, "D": 1}
    inner = {"A": 1, "B": 2, "C": 3, "D": 4}
    for letter, units in positions.items():
        join(units[0], units[1], outer[letter], "bottom")
        join(units[2], units[3], outer[letter], "bottom")
        join(units[1], units[2], inner[letter], "top")

    # unit row terminals
    # the inputs two levels above the dac wires, which they pass over, so that neither dac wire runs beside an input
    terminal_levels = {"A": (8, 5), "B": (9, 6), "C": (6, 5), "D": (5, 6)}
    ends = {}
    for letter, units in positions.items():
        start_level, end_level = terminal_levels[letter]
        ends[letter] = (stub(units[0], start_level, "top"), stub(units[3], end_level, "top"))

    # dac switches, mirrored about the switch axis
    axis = row_x - 14.0
    pmos_y = 56.1
    nmos_y = pmos_y - 11.2
    left_x = axis - 2.0 - 2.85
    gate_p, drain_p, source_p = draw_switch(drawing, "pmos", 10, 5, left_x, pmos_y, False, True, axis)
    gate_pn, drain_pn, source_pn = draw_switch(drawing, "pmos", 10, 5, left_x, pmos_y, True, True, axis)
    _, drain_n, source_n = draw_switch(drawing, "nmos", 3, 3, left_x, nmos_y, False, False, axis)
    _, drain_nn, source_nn = draw_switch(drawing, "nmos", 3, 3, left_x, nmos_y, True, False, axis)

    # wells and tap rings
    ring_left = axis - 7.5
    ring_right = axis + 7.5
    pmos_low, pmos_high = pmos_y - 4.2, pmos_y + 1.9
    nmos_low, nmos_high = nmos_y - 1.9, nmos_y + 3.2
    drawing.rect("nwell", ring_left - 1.3, pmos_low - 1.3, ring_right + 1.3, pmos_high + 1.3)
    drawing.tap_ring("ntap1", ring_left, pmos_low, ring_right, pmos_high)
    drawing.tap_ring("ptap1", ring_left, nmos_low, ring_right, nmos_high)

    # source bars joined across the axis
    drawing.hwire("metal1", source_p.x, source_pn.x, source_p.y, 0.3)
    drawing.hwire("metal1", source_n.x, source_nn.x, source_n.y, 0.3)

    # drains to the rdac1 units
    (dac1p_start, _), (dac1n_start, _) = ends["C"], ends["D"]
    for drain_top, drain_bottom, start in ((drain_p, drain_n, dac1p_start), (drain_pn, drain_nn, dac1n_start)):
        drawing.via_up("metal1", drain_top.x, drain_top.y, 0.29)
        drawing.via_up("metal1", drain_bottom.x, drain_bottom.y, 0.29)
        drawing.vwire("metal2", drain_top.x, drain_bottom.y - 0.15, start[1] + 0.2, 0.3)
        drawing.hwire("metal2", drain_top.x - 0.15, start[0] + 0.2, start[1], 0.4)

    # gates down to the south edge, passing over the nmos gate vias
    for net, gate in (("d", gate_p), ("db", gate_pn)):
        drawing.vwire("metal2", gate.x, south, gate.y + 0.145, 0.3)
        drawing.port(net, "metal2", gate.x - 1.0, south, gate.x + 1.0, south + 2.0)

    # references
    drawing.stack("Metal1", "Metal3", axis, source_p.y, 1, 1)
    drawing.vwire("metal3", axis, south, source_p.y, 0.4)
    drawing.port("vrefp", "metal3", axis - 1.0, south, axis + 1.0, south + 2.0)
    drawing.via_up("metal1", axis, source_n.y, 0.29)
    drawing.vwire("metal2", axis, 5.0, source_n.y + 0.145, 0.3)
    drawing.hwire("metal2", axis - 0.15, axis + 3.15, 5.15, 0.3)
    drawing.vwire("metal2", axis + 3.0, south, 5.3, 0.3)
    drawing.port("vrefn", "metal2", axis + 2.0, south, axis + 4.0, south + 2.0)

    # supplies from the tap rings to the west edge
    for net, y in (("vdd", (pmos_low + pmos_high) / 2), ("vss", (nmos_low + nmos_high) / 2)):
        drawing.stack("Metal1", "Metal3", ring_left - 0.5, y, 1, 1)
        drawing.hwire("metal3", west, ring_left - 0.5, y, 0.6)
        drawing.port(net, "metal3", west, y - 1.0, west + 2.0, y + 1.0)

    # inputs to the west edge
    for net, letter, offset in (("vinp", "A", -1.8), ("vinn", "B", -0.2)):
        (x, y), _ = ends[letter]
        drawing.hwire("metal2", west, x + 0.2, y, 0.4)
        drawing.port(net, "metal2", west, y + offset, west + 2.0, y + offset + 2.0)

    # c1 array, ABBA below BAAB, A on vgp and voutn
    capacitor = drawing.pcell("cmim", w=CAP_SIDE, l=CAP_SIDE)
    for column in range(4):
        for row in range(2):
            drawing.place(capacitor, cap_x + column * pitch_x, cap_y + row * pitch_y)
    side = CAP_SIDE_UM
    centre_x = cap_x + (4 * pitch_x - gap_column) / 2
    centre_y = cap_y + side + gap_row / 2

    def column_x(column):
        return cap_x + column * pitch_x + side / 2

    def strap(x1, y1, x2, y2):
        # top plates on TopMetal1 over their own bottom plates on Metal5
        for layer in ("topmetal1", "metal5"):
            drawing.rect(layer, x1, y1, x2, y2)

    # a's links; b's are the same turned half a turn about the array's centre, so both
    # halves run on the same layers beside the same neighbours and never cross
    half_turn = pya.DCplxTrans(1, 180, False, 2 * centre_x, 2 * centre_y)
    for trans in (pya.DCplxTrans(), half_turn):
        with drawing.transformed(trans):
            # lower corner units, joined under the array
            strap(column_x(0) - 3, cap_y - 12, column_x(3) + 3, cap_y - 6)
            for column in (0, 3):
                strap(column_x(column) - 3, cap_y - 12, column_x(column) + 3, cap_y + 3)
            # upper middle units, joined across their gap
            strap(cap_x + pitch_x + side - 3, cap_y + pitch_y + 26, cap_x + 2 * pitch_x + 3, cap_y + pitch_y + 46)
            # lower east corner to upper middle, through the gap between the rows
            rising = cap_x + 3 * pitch_x + 20
            landing = cap_x + 2 * pitch_x + 52
            strap(rising - 3, cap_y + side - 3, rising + 3, centre_y + 3)
            strap(landing - 3, centre_y - 3, rising + 3, centre_y + 3)
            strap(landing - 3, centre_y - 3, landing + 3, cap_y + pitch_y + 3)

    # summing nodes from the row: vgp into a's link under the array, vgn past it into a lower b unit,
    # on wires of equal length
    vgp_x = min(ends["A"][1][0], ends["C"][1][0])
    vgn_x = min(ends["B"][1][0], ends["D"][1][0])
    vgn_drop = cap_x + 2 * pitch_x + 40
    vgp_drop = vgn_drop + vgp_x - vgn_x
    vgp_row_y = level_y(5, "top")
    vgn_row_y = level_y(6, "top")
    drawing.hwire("metal2", vgp_x - 0.2, vgp_drop + 0.2, vgp_row_y, 0.4)
    drawing.hwire("metal2", vgn_x - 0.2, vgn_drop + 0.2, vgn_row_y, 0.4)
    drawing.vwire("metal2", vgp_drop, vgp_row_y - 0.2, cap_y - 16, 0.4)
    drawing.rect("topmetal1", vgp_drop - 1.0, cap_y - 17, vgp_drop + 1.0, cap_y - 6)
    drawing.stack("Metal2", "TopMetal1", vgp_drop, cap_y - 16)
    drawing.vwire("metal2", vgn_drop, vgn_row_y - 0.2, cap_y - 3, 0.4)
    drawing.rect("topmetal1", vgn_drop - 1.0, cap_y - 4, vgn_drop + 1.0, cap_y + 3)
    drawing.stack("Metal2", "TopMetal1", vgn_drop, cap_y - 3)

    # summing nodes and outputs leave the east corner units mirrored about the gap between the rows,
    # at the spacing of the ota's tracks
    edge = cap_x + 3 * pitch_x + side
    for trans, net, output in ((pya.DCplxTrans(), "vgp", "voutn"),
                               (pya.DCplxTrans(1, 0, True, 0, 2 * centre_y), "vgn", "voutp")):
        with drawing.transformed(trans):
            sum_x = edge + 4.6
            drawing.rect("topmetal1", edge - 3, centre_y - 16, sum_x + 1.0, centre_y - 10)
            drawing.stack("Metal2", "TopMetal1", sum_x, centre_y - 13)
            drawing.vwire("metal2", sum_x, centre_y - 13, centre_y - 0.6, 0.4)
            drawing.hwire("metal2", sum_x - 0.2, east, centre_y - 0.8, 0.4)
            drawing.port(net, "metal2", east - 2.0, centre_y - 1.4, east, centre_y - 0.2)
            out_x = edge + 9.6
            drawing.rect("metal5", edge - 3, centre_y - 26, out_x + 1.0, centre_y - 20)
            drawing.stack("Metal3", "Metal5", out_x, centre_y - 23)
            drawing.vwire("metal3", out_x, centre_y - 23, centre_y - 3.8, 0.4)
            drawing.hwire("metal3", out_x - 0.2, east, centre_y - 4.0, 0.4)
            drawing.port(output, "metal3", east - 2.0, centre_y - 4.6, east, centre_y - 3.4)

    return cell


def draw_integrator1(layout, ota1, rcdac1):
    cell = layout.create_cell("integrator1")
    drawing = Drawing(layout, cell)

    # rcdac1 to the west, ota1 east of a routing channel
    rcdac1_ports = find_ports(rcdac1)
    ota1_ports = find_ports(ota1)
    rcdac1_east = rcdac1.dbbox().right
    channel = 14.0
    ota1_x = rcdac1_east + channel
    ota1_y = rcdac1_ports["vgp"][1].y - ota1_ports["vinp"][1].y
    drawing.place(rcdac1, 0, 0)
    drawing.place(ota1, ota1_x, ota1_y)

    def west(name):
        metal, point = rcdac1_ports[name]
        return metal, point

    def east(name):
        metal, point = ota1_ports[name]
        return metal, pya.DPoint(point.x + ota1_x, point.y + ota1_y)

    # summing nodes on Metal2 and outputs on Metal3, straight across the channel, because rcdac1's
    # ports sit level with ota1's tracks; a wire that is not level jogs on the metal above
    wires = (("vgp", "vinp", "metal2", 3.0), ("vgn", "vinn", "metal2", 5.0),
             ("voutp", "voutp", "metal3", 9.0), ("voutn", "voutn", "metal3", 11.0))
    for source, target, metal, offset in wires:
        _, start = west(source)
        _, end = east(target)
        column = rcdac1_east + offset
        drawing.hwire(metal, start.x, column, start.y, 0.4)
        drawing.hwire(metal, column, end.x, end.y, 0.4)
        if abs(start.y - end.y) > 0.001:
            above = "metal3" if metal == "metal2" else "metal4"
            drawing.vwire(above, column, min(start.y, end.y), max(start.y, end.y), 0.4)
            drawing.via_up(metal, column, start.y, 0.39)
            drawing.via_up(metal, column, end.y, 0.39)
        if metal == "metal2":
            drawing.via_up("metal2", end.x, end.y, 0.39)

    # supplies around the outside: vdd over the top, vss under the bottom
    top = max(rcdac1.dbbox().top, ota1_y + ota1.dbbox().top) + 6.0
    bottom = min(0.0, ota1_y) - 6.0
    for name, column, level in (("vdd", -6.0, top), ("vss", -10.0, bottom)):
        _, start = west(name)
        _, end = east(name)
        drawing.hwire("metal3", column - 1.0, start.x, start.y, 2.0)
        drawing.vwire("metal4", column, min(start.y, level) - 1.0, max(start.y, level) + 1.0, 2.0)
        drawing.hwire("metal3", column - 1.0, end.x + 1.0, level, 2.0)
        drawing.vwire("metal4", end.x, min(end.y, level) - 1.0, max(end.y, level) + 1.0, 2.0)
        for x, y in ((column, start.y), (column, level), (end.x, level), (end.x, end.y)):
            drawing.via_array("via3", x - 0.8, y - 0.8, x + 0.8, y + 0.8, 0.19, 0.5, 0.1)

    # ports of the block on the leaves' pads
    names = {"vinp": "vinp", "vinn": "vinn", "vrefp": "vrefp", "vrefn": "vrefn", "d": "d", "db": "db",
             "voutp": "x1p", "voutn": "x1n", "vdd": "vdd", "vss": "vss"}
    for leaf, name in names.items():
        metal, point = west(leaf)
        drawing.port(name, metal, point.x - 1.0, point.y - 1.0, point.x + 1.0, point.y + 1.0)
    for name in ("vcm", "ibias"):
        metal, point = east(name)
        drawing.port(name, metal, point.x - 1.0, point.y - 1.0, point.x + 1.0, point.y + 1.0)
    return cell


if __name__ == "__main__":
    layout = new_layout()
    ota1 = draw_ota1(layout)
    rcdac1 = draw_rcdac1(layout)
    write_cells(layout, [ota1, rcdac1, draw_integrator1(layout, ota1, rcdac1)])
