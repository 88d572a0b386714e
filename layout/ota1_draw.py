import os

import pya

METAL1 = (8, 0)
METAL1_PIN = (8, 2)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPVIA1 = (125, 0)
TOPMETAL1 = (126, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL3_PIN = (30, 2)
METAL3_TEXT = (30, 25)

WIRE = 0.4
VIA = 0.19
TRACK_PITCH = 1.6
VERTICAL_PITCH = 0.8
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


class Ota1Drawing:
    def __init__(self, layout):
        self.layout = layout
        self.cell = layout.create_cell("ota1")
        self.pins = []
        self.verticals = []
        self.metal2 = []
        self.layers = {}

    # shapes

    def layer(self, spec):
        if spec not in self.layers:
            self.layers[spec] = self.layout.layer(spec[0], spec[1])
        return self.layers[spec]

    def rect(self, spec, x1, y1, x2, y2):
        box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(spec)).insert(box)

    def square(self, spec, x, y, size):
        self.rect(spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def via1(self, x, y):
        self.square(METAL1, x, y, WIRE)
        self.square(VIA1, x, y, VIA)
        self.square(METAL2, x, y, WIRE)

    def via2(self, x, y):
        self.square(METAL2, x, y, WIRE)
        self.square(VIA2, x, y, VIA)
        self.square(METAL3, x, y, WIRE)

    def via3(self, x, y):
        self.square(METAL3, x, y, WIRE)
        self.square(VIA3, x, y, VIA)
        self.square(METAL4, x, y, WIRE)

    def via4(self, x, y):
        self.square(METAL4, x, y, WIRE)
        self.square(VIA4, x, y, VIA)
        self.square(METAL5, x, y, WIRE)

    def label(self, spec_pin, spec_text, net, x1, y1, x2, y2):
        self.rect(spec_pin, x1, y1, x2, y2)
        text = pya.DText(net, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2))
        self.cell.shapes(self.layer(spec_text)).insert(text)

    def place(self, name, params, x, y, rotation=0):
        pcell = self.layout.create_cell(name, "SG13_dev", params)
        trans = pya.DCplxTrans(1.0, rotation, False, x, y)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))
        return pcell, trans

    def pin(self, net, x, y, low, high, jog=False, preferred=None):
        self.pins.append(Pin(net, x, y, low, high, jog, preferred))

    # devices

    def mos(self, kind, w, l, ng, drain, gate, source, dummy=False, extra=0.0):
        finger = w / ng
        pitch = l + 0.38
        width = 0.3 + ng * pitch + extra

        def draw(x0, y0):
            self.place(kind, {"w": "%gu" % w, "l": "%gu" % l, "ng": str(ng)}, x0, y0)
            strips = [x0 + 0.07 + i * pitch for i in range(ng + 1)]
            gate_left = x0 + 0.34
            gate_right = x0 + 0.34 + (ng - 1) * pitch + l
            left = x0 - 0.6 if dummy else x0 + 0.07

            # source bus below, drain bus above
            for index, strip in enumerate(strips):
                if index % 2 == 0:
                    self.rect(METAL1, strip, y0 - 0.9, strip + 0.16, y0)
                else:
                    self.rect(METAL1, strip, y0 + finger, strip + 0.16, y0 + finger + 0.9)
            self.rect(METAL1, left, y0 - 0.9, x0 + width - 0.07, y0 - 0.5)
            # drain bus kept short, because it crosses the gate strap
            drain_strips = strips[1::2]
            drain_left = left if dummy else max(x0 + 0.07, drain_strips[0] - 1.0)
            drain_right = min(x0 + width - 0.07, drain_strips[-1] + 1.16 + extra)
            self.rect(METAL1, drain_left, y0 + finger + 0.5, drain_right, y0 + finger + 0.9)

            # gate strap and contacts
            self.rect(GATPOLY, gate_left, y0 + finger + 0.18, gate_right, y0 + finger + 1.75)
            gate_bus_left = left if dummy else gate_left
            self.rect(METAL1, gate_bus_left, y0 + finger + 1.25, gate_right + extra, y0 + finger + 1.65)
            count = int((gate_right - gate_left - 0.3) / 0.5) + 1
            start = (gate_left + gate_right) / 2 - (count - 1) * 0.25
            for index in range(count):
                self.square(CONT, start + index * 0.5, y0 + finger + 1.45, 0.16)
            if kind == "pmos":
                self.rect(PSD, x0 - 0.18, y0 - 0.3, x0 + width + 0.18, y0 + finger + 1.85)

            if dummy:
                self.rect(METAL1, x0 - 0.6, y0 - 0.9, x0 - 0.2, y0 + finger + 1.65)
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
                pcell, trans = self.place("rppd", {"w": "0.5u", "l": "%gu" % length, "b": "0"},
                                          x0 + 0.61 + length, y, 90)
                boxes = [trans * shape.dbbox() for shape in
                         pcell.shapes(self.layer(METAL1_PIN)).each()]
                boxes.sort(key=lambda box: box.left)
                heads.append(boxes)
                left, right = boxes
                cy = left.center().y

                # landing stubs beyond each head
                self.rect(METAL1, left.left - 0.6, left.bottom, left.right, left.top)
                self.rect(METAL1, right.left, right.bottom, right.right + 0.6, right.top)
                if left_net:
                    self.pin(left_net, left.left - 0.35, cy, left.left - 12, left.left - 0.35, jog=True)
                if right_net:
                    self.pin(right_net, right.right + 0.35, cy, right.right + 0.35, right.right + 12, jog=True)
                if link and index > 0:
                    below = heads[index - 1][0 if link == "left" else 1]
                    here = boxes[0 if link == "left" else 1]
                    self.rect(METAL1, here.left, below.bottom, here.right, here.top)

        return Block(longest + 1.2, -0.5, (len(rows) - 1) * pitch + 0.8, draw)

    def capacitor(self, size, top_net, bottom_net):
        plate = size + 1.2

        def draw(x0, y0):
            x = x0 + 0.6
            y = y0 + 5.0
            self.place("cmim", {"w": "%gu" % size, "l": "%gu" % size}, x, y)

            # bottom plate tab
            self.rect(METAL5, x - 0.6, y - 2.2, x + 0.4, y)
            self.via4(x - 0.1, y - 1.6)
            self.via3(x - 0.1, y - 1.6)
            self.pin(bottom_net, x - 0.1, y - 1.6, x - 0.1, x - 0.1)

            # top plate tab down to its own metal5 island
            tab = x + size - 1.7
            self.rect(TOPMETAL1, tab, y - 4.8, tab + 1.7, y + size)
            self.rect(METAL5, tab + 0.25, y - 4.6, tab + 1.45, y - 3.4)
            self.square(TOPVIA1, tab + 0.85, y - 4.0, 0.42)
            self.via4(tab + 0.85, y - 4.0)
            self.via3(tab + 0.85, y - 4.0)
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
            self.rect(NWELL, left - 0.5, y_start - 0.5, right + 0.5, y_end + 0.5)
        return y_end

    def tap(self, kind, x, y, width, height):
        self.place(kind, {"w": "%gu" % width, "l": "%gu" % height}, x, y)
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
            clear = all(abs(x - other) >= half + other_half + 0.3 or top < other_bottom or bottom > other_top
                        for other, other_half, other_bottom, other_top in self.verticals)
            if clear and (pin.x is None or pin.jog):
                clear = all(jog[0] > box[2] + 0.3 or jog[2] < box[0] - 0.3 or
                            jog[1] > box[3] + 0.3 or jog[3] < box[1] - 0.3 for box in self.metal2)
            if clear:
                self.verticals.append((x, half, bottom, top))
                if pin.x is None or pin.jog:
                    self.metal2.append(jog)
                return x, anchor
        raise RuntimeError("no free vertical for %s at %.2f um" % (pin.net, pin.y))

    def route(self, nets, y_track0, west_ports, north_ports, south_ports, cell_top):
        track = {}
        for index, net in enumerate(nets):
            track[net] = y_track0 + index * TRACK_PITCH
        spans = {net: [] for net in nets}

        # edge ports first, so they keep their places
        port_x = 20.0
        for net in north_ports + south_ports:
            north = net in north_ports
            pad = Pin(net, port_x, cell_top - 1 if north else 1.0, port_x, port_x)
            x, _ = self.allocate(pad, track[net], port_x, port_x, half=1.0)
            y_edge = cell_top if north else 0.0
            self.rect(METAL3, x - WIRE / 2, track[net], x + WIRE / 2, y_edge)
            self.via3(x, track[net])
            self.rect(METAL3, x - 1, y_edge - 2 if north else 0, x + 1, y_edge if north else 2)
            self.label(METAL3_PIN, METAL3_TEXT, net,
                       x - 1, y_edge - 2 if north else 0, x + 1, y_edge if north else 2)
            spans[net].append(x)
            port_x = x + 20
        for net in west_ports:
            y = track[net]
            self.rect(METAL3, 0, y - 1, 2, y + 1)
            self.via3(1.0, y)
            self.via3(1.5, y)
            self.label(METAL3_PIN, METAL3_TEXT, net, 0, y - 1, 2, y + 1)
            spans[net].append(1.0)

        fixed = [pin for pin in self.pins if pin.x is not None and not pin.jog]
        jogged = [pin for pin in self.pins if pin.jog]
        free = [pin for pin in self.pins if pin.x is None]
        for pin in fixed + jogged + free:
            y = track[pin.net]
            x, anchor = self.allocate(pin, y, pin.low, pin.high)
            if pin.jog or pin.x is None:
                self.via1(anchor, pin.y)
                self.rect(METAL2, anchor, pin.y - WIRE / 2, x, pin.y + WIRE / 2)
                self.via2(x, pin.y)
            self.rect(METAL3, x - WIRE / 2, min(pin.y, y) - WIRE / 2, x + WIRE / 2, max(pin.y, y) + WIRE / 2)
            self.via3(x, y)
            spans[pin.net].append(x)

        for net, xs in spans.items():
            if xs:
                self.rect(METAL4, min(xs) - WIRE / 2, track[net] - WIRE / 2, max(xs) + WIRE / 2, track[net] + WIRE / 2)


def draw_ota1(layout):
    drawing = Ota1Drawing(layout)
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

    def tail_row(first):
        order = "ababa" if first == "a" else "babab"
        return row(*[tail(side) for side in order], gap=0.6)

    def input_unit(side):
        if side == "p":
            return mos("nmos", 30, 6, 3, "drain_p", "vinp", "source_p")
        return mos("nmos", 30, 6, 3, "drain_n", "vinn", "source_n")

    def dummy():
        return mos("nmos", 10, 6, 1, "vss", "vss", "vss", dummy=True)

    def load(side):
        if side == "p":
            return mos("pmos", 4.5, 24, 3, "drain_p", "pbias", "vdd")
        return mos("pmos", 4.5, 24, 3, "drain_n", "pbias", "vdd")

    def control(side):
        if side == "p":
            return mos("pmos", 2, 16, 1, "drain_p", "cm_ctrl", "vdd")
        return mos("pmos", 2, 16, 1, "drain_n", "cm_ctrl", "vdd")

    # nmos rows, sinks at the bottom, the input quad and cm pair next to the channel
    nmos_rows = [
        row(mos("nmos", 162, 2, 81, "voutp", "ibias", "vss"),
            mos("nmos", 6, 2, 3, "ibias", "ibias", "vss", extra=2.0),
            mos("nmos", 6, 2, 3, "pbias", "ibias", "vss", extra=2.0),
            gap=3.0),
        row(mos("nmos", 162, 2, 81, "voutn", "ibias", "vss")),
        tail_row("a"),
        tail_row("b"),
        tail_row("a"),
        tail_row("b"),
        row(dummy(), input_unit("p"), input_unit("n"), dummy(),
            mos("nmos", 8, 28, 4, "tbias", "tbias", "vss"), gap=1.5),
        row(dummy(), input_unit("n"), input_unit("p"), dummy(),
            mos("nmos", 2, 1, 1, "cm_ref", "vcm", "cm_tail", extra=3.0),
            mos("nmos", 16, 2, 8, "cm_tail", "ibias", "vss"),
            mos("nmos", 2, 1, 1, "cm_ctrl", "cm_sense", "cm_tail", extra=3.0), gap=1.5),
    ]
    y = drawing.region(4.0, nmos_rows, left, right, "ptap1", False)

    # quiet nets between the high-impedance ones, and room between port pads
    nets = ["vinp", "vss", "vinn", "tbias", "source_p", "cm_tail", "source_n", "pbias", "drain_p", "vdd",
            "drain_n", "voutp", "ibias", "voutn", "zero_p", "cm_ref", "zero_n", "cm_sense", "vcm", "cm_ctrl"]
    y_track0 = y + 3.0
    west_ports = ["vinp", "vinn", "voutp", "voutn"]
    y = y_track0 + len(nets) * TRACK_PITCH + 3.0

    # pmos rows, each first-stage pair interdigitated
    pmos_rows = [
        row(load("p"), load("n"), load("p"), gap=0.8),
        row(load("n"), load("p"), load("n"), gap=0.8),
        row(control("p"), control("n"), control("n"), control("p"),
            mos("pmos", 20, 0.5, 4, "voutp", "drain_p", "vdd", extra=3.0),
            mos("pmos", 20, 0.5, 4, "voutn", "drain_n", "vdd", extra=3.0),
            mos("pmos", 4.5, 24, 3, "pbias", "pbias", "vdd"),
            mos("pmos", 3, 24, 2, "tbias", "pbias", "vdd"), gap=2.0),
        row(mos("pmos", 14, 16, 7, "cm_ref", "cm_ref", "vdd"),
            mos("pmos", 14, 16, 7, "cm_ctrl", "cm_ctrl", "vdd"), gap=2.0),
    ]
    y = drawing.region(y, pmos_rows, left, right, "ntap1", True) + 3.0

    # passives: resistors side by side in one orientation, caps side by side
    sense_unit = 291.65 / 5
    bank = [(sense_unit, "voutp", None, None)]
    bank += [(sense_unit, None, "cm_sense" if unit == 4 else None, "right" if unit % 2 else "left")
             for unit in range(1, 5)]
    bank += [(sense_unit, "voutn", None, None)]
    bank += [(sense_unit, None, "cm_sense" if unit == 4 else None, "right" if unit % 2 else "left")
             for unit in range(1, 5)]
    bank += [(11.4, "zero_p", "voutp", None), (75, "source_p", "source_n", None),
             (11.4, "zero_n", "voutn", None)]
    resistors = drawing.resistor_bank(bank)
    passives = [(14.0, resistors)]
    x = 14.0 + resistors.width + 16.0
    for cap in (drawing.capacitor(30.2, "drain_p", "zero_p"), drawing.capacitor(30.2, "drain_n", "zero_n"),
                drawing.capacitor(5, "voutp", "cm_sense"), drawing.capacitor(5, "voutn", "cm_sense")):
        passives.append((x, cap))
        x += cap.width + 6.0
    y = drawing.region(y, [passives], left, right, "ptap1", False)

    cell_top = y + 4.0
    drawing.route(nets, y_track0, west_ports, ["vdd", "vcm"], ["vss", "ibias"], cell_top)
    return drawing.cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    draw_ota1(layout)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    os.makedirs(os.path.join(root, "build", "gds"), exist_ok=True)
    layout.write(os.path.join(root, "build", "gds", "ota1.gds"))
