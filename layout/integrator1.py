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
# a left vertical stays this far from the axis, so that it never meets its own mirror image
AXIS_CLEARANCE = 0.6
JOG_OFFSET = 2.4
# gap between the two halves' passives, where their axis-side pins find verticals clear of the twists
PASSIVE_MIDDLE = 32.0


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


class MirroredRows:
    """Rows of devices drawn as two halves mirrored about a vertical axis, whose pins reach a band
    of horizontal tracks through verticals. Only the left half's verticals are allocated, and the
    right half gets their mirror images."""

    def __init__(self, layout, name, axis):
        self.drawing = Drawing(layout, layout.create_cell(name))
        self.cell = self.drawing.cell
        self.axis = axis
        self.mirror = pya.DCplxTrans(1, 180, True, 2 * axis, 0)
        self.side = "centre"
        self.left_pins = []
        self.right_pins = []
        self.verticals = []
        self.metal2 = []

    def pcell(self, name, x, y, rotation=0, **params):
        pcell = self.drawing.pcell(name, **params)
        return pcell, self.drawing.place(pcell, x, y, rotation)

    def flip(self, x):
        return None if x is None else 2 * self.axis - x

    def pin(self, net, x, y, low, high, jog=False, preferred=None):
        # pins are kept in cell coordinates, so a mirrored block's pins swap their low and high ends
        trans = self.drawing.trans
        place = trans * pya.DPoint(x if x is not None else low, y)
        low, high = sorted((trans * pya.DPoint(end, y)).x for end in (low, high))
        if preferred is not None:
            preferred = (trans * pya.DPoint(preferred, y)).x
        pin = Pin(net, place.x if x is not None else None, place.y, low, high, jog, preferred)
        if self.side == "left":
            self.left_pins.append(pin)
            return
        if self.side == "right":
            self.right_pins.append(pin)
            return

        # a shared device or strap is tapped on its left part, and its right part gets the twin
        limit = self.axis - AXIS_CLEARANCE
        if pin.low > self.axis:
            return
        if pin.x is not None and pin.x > limit:
            raise RuntimeError("shared pin of %s on the axis" % net)
        pin.high = min(pin.high, limit)
        if pin.preferred is not None:
            pin.preferred = min(pin.preferred, limit)
        self.left_pins.append(pin)
        self.right_pins.append(Pin(net, self.flip(pin.x), pin.y, self.flip(pin.high), self.flip(pin.low),
                                   pin.jog, self.flip(pin.preferred)))

    def sided(self, block, side):
        def draw(x0, y0):
            saved, self.side = self.side, side
            block.draw(x0, y0)
            self.side = saved

        return Block(block.width, block.bottom, block.top, draw)

    def mirrored(self, block):
        # the block's mirror image in the same place, as a part of the right half
        def draw(x0, y0):
            saved, self.side = self.side, "right"
            with self.drawing.transformed(pya.DCplxTrans(1, 180, True, 2 * x0 + block.width, 0)):
                block.draw(x0, y0)
            self.side = saved

        return Block(block.width, block.bottom, block.top, draw)

    def halves(self, left, right, gap=1.0, middle=3.0, centre=()):
        # left blocks listed from the outer edge to the axis, right their twins; centre blocks
        # given by their centre's offset from the axis
        placed = []
        x = self.axis - middle / 2
        for block, twin in reversed(list(zip(left, right))):
            x -= block.width
            placed.append((x, self.sided(block, "left")))
            placed.append((2 * self.axis - x - block.width, self.mirrored(twin)))
            x -= gap
        for offset, block in centre:
            placed.append((self.axis + offset - block.width / 2, self.sided(block, "centre")))
        return placed

    # devices

    def mos(self, kind, w, l, ng, drain, gate, source, dummy=False, extra=0.0, diode=None):
        finger = w / ng
        diode = drain == gate if diode is None else diode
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

            # a supply source drops straight to the tap strip under its row, at both ends of its bus
            if source in ("vss", "vdd"):
                for strap in (left, x0 + width - 0.47):
                    self.drawing.rect("metal1", strap, y0 - 2.2, strap + 0.4, y0 - 0.5)
            if dummy:
                self.drawing.rect("metal1", x0 - 0.6, y0 - 0.9, x0 - 0.2, y0 + finger + 1.65)
                return
            # a diode's drain bus joins its gate bus at its last drain strip, so that only the gate bus,
            # which spans the device evenly, is tapped
            if diode:
                self.drawing.rect("metal1", drain_strips[-1] - 0.24, y0 + finger + 0.5, drain_strips[-1] + 0.16,
                                  y0 + finger + 1.65)
            # gate taps kept apart from the drain tap, to avoid parallel verticals
            if source not in ("vss", "vdd"):
                self.pin(source, None, y0 - 0.7, left + 0.2, x0 + width - 0.3, preferred=x0 + 0.85 * width)
            if not diode:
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
                block.draw(x, y - bottom)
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

    def clear(self, x, half, bottom, top, net):
        return all(abs(x - other) >= half + other_half + (0.3 if net == other_net else VERTICAL_GAP)
                   or top < other_bottom or bottom > other_top
                   for other, other_half, other_bottom, other_top, other_net in self.verticals)

    def reserve(self, x, bottom, top, net, half=0.2):
        self.verticals.append((x, half, bottom, top, net))

    def allocate(self, pin, twin_net, y_track, low, high):
        # a vertical for a left pin whose mirror image, for the twin, is free as well
        bottom = min(pin.y, y_track) - 0.6
        top = max(pin.y, y_track) + 0.6
        limit = self.axis - AXIS_CLEARANCE
        high = min(high, limit)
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
            if x > limit:
                continue
            anchor = pin.x if pin.x is not None else min(max(x, low), high)
            jog = (min(anchor, x) - 0.2, pin.y - 0.2, max(anchor, x) + 0.2, pin.y + 0.2)
            if not (self.clear(x, 0.2, bottom, top, pin.net) and self.clear(self.flip(x), 0.2, bottom, top, twin_net)):
                continue
            if pin.x is None or pin.jog:
                boxes = [jog, (self.flip(jog[2]), jog[1], self.flip(jog[0]), jog[3])]
                if not all(box[0] > other[2] + 0.3 or box[2] < other[0] - 0.3 or
                           box[1] > other[3] + 0.3 or box[3] < other[1] - 0.3
                           for box in boxes for other in self.metal2):
                    continue
                self.metal2 += boxes
            self.reserve(x, bottom, top, pin.net)
            self.reserve(self.flip(x), bottom, top, twin_net)
            return x, anchor
        raise RuntimeError("no free vertical for %s at %.2f um" % (pin.net, pin.y))

    def both(self, draw):
        # once for the left half and once, mirrored, for the right
        draw()
        with self.drawing.transformed(self.mirror):
            draw()

    def twist(self, y_low, y_high, inner, outer):
        # the lower track's left net rises to the upper track on the right, and the upper track's
        # left net drops below it on Metal2 to the lower track on the right
        a = self.axis
        y_middle = y_low + TRACK_PITCH / 2
        self.drawing.vwire("metal3", a - inner, y_low - WIRE / 2, y_high + WIRE / 2, WIRE)
        self.drawing.via_up("metal3", a - inner, y_low, WIRE)
        self.drawing.via_up("metal3", a - inner, y_high, WIRE)
        self.drawing.hwire("metal4", a - inner - WIRE / 2, a + outer + WIRE / 2, y_high, WIRE)

        self.drawing.vwire("metal3", a - outer, y_middle - WIRE / 2, y_high + WIRE / 2, WIRE)
        self.drawing.via_up("metal3", a - outer, y_high, WIRE)
        self.drawing.via_up("metal2", a - outer, y_middle, WIRE)
        self.drawing.hwire("metal2", a - outer - WIRE / 2, a + inner + WIRE / 2, y_middle, WIRE)
        self.drawing.via_up("metal2", a + inner, y_middle, WIRE)
        self.drawing.vwire("metal3", a + inner, y_low - WIRE / 2, y_middle + WIRE / 2, WIRE)
        self.drawing.via_up("metal3", a + inner, y_low, WIRE)

    def route(self, tracks, y_track0, twists, west_ports, north_ports, south_ports, cell_top, band):
        a = self.axis
        levels = {}
        for index, key in enumerate(tracks):
            levels.setdefault(key, []).append(y_track0 + index * TRACK_PITCH)
        spans = {(key, y): [] for key, ys in levels.items() for y in ys}

        def nearest(key, y):
            if key not in levels:
                raise RuntimeError("no track for %s on the left and %s on the right" % key)
            return min(levels[key], key=lambda track: abs(track - y))

        # pairs whose halves meet across the axis swap tracks there
        for net, inner, outer in twists:
            first = next(key for key in levels if key[0] == net)
            (lower_key, (lower,)), (upper_key, (upper,)) = sorted(
                ((key, levels[key]) for key in (first, first[::-1])), key=lambda item: item[1])
            self.reserve(a - inner, lower, upper, lower_key[0])
            self.reserve(a - outer, lower, upper, upper_key[0])
            self.reserve(a + inner, lower, upper, upper_key[0])
            spans[(lower_key, lower)].append(a - inner)
            spans[(upper_key, upper)].append(a - outer)
            self.twist(lower, upper, inner, outer)

        # a track whose halves carry two unswapped nets joins each half's own track near the axis
        for key, ys in levels.items():
            left_net, right_net = key
            if left_net == right_net:
                for y in ys:
                    spans[(key, y)].append(a)
                continue
            if (right_net, left_net) in levels:
                continue
            (y,) = ys
            joined = [(net, x) for net, x in ((left_net, a - JOG_OFFSET), (right_net, a + JOG_OFFSET))
                      if (net, net) in levels]
            if joined:
                spans[(key, y)].append(a - JOG_OFFSET)
            for net, x in joined:
                target = nearest((net, net), y)
                self.reserve(x, min(y, target), max(y, target), net)
                self.drawing.vwire("metal3", x, min(y, target) - WIRE / 2, max(y, target) + WIRE / 2, WIRE)
                self.drawing.via_up("metal3", x, y, WIRE)
                self.drawing.via_up("metal3", x, target, WIRE)

        # edge ports: west on their tracks, north and south on a pair of verticals mirrored about the axis,
        # each labelled on the left one
        for net in west_ports:
            key = next(key for key in levels if key[0] == net)
            (y,) = levels[key]
            spans[(key, y)].append(1.0)

            def stub(y=y):
                self.drawing.via_up("metal3", 1.0, y, WIRE)
                self.drawing.via_up("metal3", 1.5, y, WIRE)
                self.drawing.rect("metal3", 0, y - 0.6, 2, y + 0.6)

            self.both(stub)
            self.drawing.port(net, "metal3", 0, y - 0.6, 2, y + 0.6)
        for net, x, north in [(net, x, True) for net, x in north_ports] + \
                             [(net, x, False) for net, x in south_ports]:
            ys = levels[(net, net)]
            y_track = max(ys) if north else min(ys)
            y_edge = cell_top if north else 0.0
            self.reserve(x, min(y_track, y_edge), max(y_track, y_edge), net)
            self.reserve(self.flip(x), min(y_track, y_edge), max(y_track, y_edge), net)
            spans[((net, net), y_track)].append(x)

            def spine(x=x, y_track=y_track, y_edge=y_edge, north=north):
                self.drawing.vwire("metal3", x, min(y_track, y_edge), max(y_track, y_edge), WIRE)
                self.drawing.via_up("metal3", x, y_track, WIRE)
                self.drawing.rect("metal3", x - 1, y_edge - 2 if north else 0, x + 1, y_edge if north else 2)

            self.both(spine)
            self.drawing.port(net, "metal3", x - 1, y_edge - 2 if north else 0, x + 1, y_edge if north else 2)

        # pins of the left half, each with its twin in the right half
        if len(self.left_pins) != len(self.right_pins):
            raise RuntimeError("%d pins on the left and %d on the right" % (len(self.left_pins), len(self.right_pins)))
        pairs = list(zip(self.left_pins, self.right_pins))
        for pin, twin in pairs:
            if abs(pin.y - twin.y) > 1e-6 or (pin.x is not None and abs(self.flip(pin.x) - twin.x) > 1e-6):
                raise RuntimeError("pin of %s at %.3f um has no mirrored twin" % (pin.net, pin.y))
        fixed = [pair for pair in pairs if pair[0].x is not None and not pair[0].jog]
        jogged = [pair for pair in pairs if pair[0].jog]
        free = [pair for pair in pairs if pair[0].x is None]
        for pin, twin in fixed + jogged + free:
            key = (pin.net, twin.net)
            y = nearest(key, pin.y)
            x, anchor = self.allocate(pin, twin.net, y, pin.low, pin.high)

            def wire(pin=pin, x=x, anchor=anchor, y=y):
                if pin.jog or pin.x is None:
                    self.drawing.via_up("metal1", anchor, pin.y, WIRE)
                    self.drawing.rect("metal2", anchor, pin.y - WIRE / 2, x, pin.y + WIRE / 2)
                    self.drawing.via_up("metal2", x, pin.y, WIRE)
                self.drawing.rect("metal3", x - WIRE / 2, min(pin.y, y) - WIRE / 2, x + WIRE / 2,
                                  max(pin.y, y) + WIRE / 2)
                self.drawing.via_up("metal3", x, y, WIRE)

            self.both(wire)
            spans[(key, y)].append(x)

        # a net on several tracks is joined across the band near both ends, and its tracks run the band's width
        for key, ys in levels.items():
            if len(ys) < 2:
                continue
            net = key[0]
            end = band[0]
            pin = Pin(net, None, min(ys), end, end)
            x, _ = self.allocate(pin, net, max(ys), end - 8.0, end + 8.0)

            def join(x=x, ys=ys):
                self.drawing.vwire("metal3", x, min(ys) - WIRE / 2, max(ys) + WIRE / 2, WIRE)
                for y in ys:
                    self.drawing.via_up("metal3", x, y, WIRE)

            self.both(join)
            for y in ys:
                spans[(key, y)] += [end, x]

        # each track's left part and its mirror image
        for (key, y), xs in spans.items():
            if not xs:
                continue
            if max(xs) > a:
                raise RuntimeError("track of %s crosses the axis" % key[0])

            def track(xs=xs, y=y):
                self.drawing.hwire("metal4", min(xs) - WIRE / 2, max(xs) + WIRE / 2, y, WIRE)

            self.both(track)


def draw_ota1(layout):
    left = 5.0
    right = left + 292.0
    drawing = MirroredRows(layout, "ota1", (left + right) / 2)
    mos = drawing.mos
    halves = drawing.halves
    other = {"p": "n", "n": "p"}

    def tail(side):
        return mos("nmos", 4, 28, 2, "source_" + side, "tbias", "vss")

    def tail_reference():
        # a unit of the tail's diode in each half, the same fingers as the tails
        return mos("nmos", 4, 28, 2, "tbias", "tbias", "vss")

    def tail_dummy():
        return mos("nmos", 4, 28, 2, "vss", "vss", "vss", dummy=True)

    def input_unit(side):
        return mos("nmos", 30, 6, 3, "drain_" + side, "vin" + side, "source_" + side)

    def input_dummy():
        return mos("nmos", 10, 6, 1, "vss", "vss", "vss", dummy=True)

    def cm_input(side):
        # the cm pair's two devices are each other's mirror image
        if side == "p":
            return mos("nmos", 2, 1, 1, "cm_ref", "vcm", "cm_tail", extra=3.0)
        return mos("nmos", 2, 1, 1, "cm_ctrl", "cm_sense", "cm_tail", extra=3.0)

    def bias_mirror(side):
        # the ibias diode keeps a drain tap of its own, as a twin of the pbias sink's
        if side == "p":
            return mos("nmos", 6, 2, 3, "ibias", "ibias", "vss", extra=2.0, diode=False)
        return mos("nmos", 6, 2, 3, "pbias", "ibias", "vss", extra=2.0)

    def sink(side, fingers):
        return mos("nmos", 2 * fingers, 2, fingers, "vout" + side, "ibias", "vss")

    def load(side):
        return mos("pmos", 6.75, 24, 5, "drain_" + side, "pbias", "vdd")

    def control(side):
        return mos("pmos", 2, 16, 1, "drain_" + side, "cm_ctrl", "vdd")

    def cm_diode(side):
        net = "cm_ref" if side == "p" else "cm_ctrl"
        return mos("pmos", 14, 16, 7, net, net, "vdd")

    def second_stage(side):
        return mos("pmos", 20, 0.5, 4, "vout" + side, "drain_" + side, "vdd", extra=3.0)

    # nmos rows: tails in common centroid: in each half every column holds as many units of one side as of
    # the other, so that the two halves' mirror images share one centroid; one unit of the
    # tails' diode and one dummy fill the outer column's ends
    tail_rows = ["rp", "pn", "np", "pn", "np", "dn"]
    nmos_rows = []

    def tail_unit(letter, twin):
        if letter == "r":
            return tail_reference()
        if letter == "d":
            return tail_dummy()
        return tail(other[letter] if twin else letter)

    for order in tail_rows:
        nmos_rows.append(halves([tail_unit(letter, False) for letter in order],
                                [tail_unit(letter, True) for letter in order], gap=0.6))
    # input quad: the p unit by the axis on the left in one row and on the right in the other
    nmos_rows.append(halves([cm_input("p"), input_dummy(), input_unit("p")],
                            [cm_input("n"), input_dummy(), input_unit("n")], gap=1.5))
    nmos_rows.append(halves([bias_mirror("p"), input_dummy(), input_unit("n")],
                            [bias_mirror("n"), input_dummy(), input_unit("p")], gap=1.5))
    tail_source = mos("nmos", 16, 2, 8, "cm_tail", "ibias", "vss")
    nmos_rows.append(halves([sink("p", 53)], [sink("n", 53)], middle=tail_source.width + 3.0,
                            centre=[(0.0, tail_source)]))
    nmos_rows.append(halves([sink("p", 52)], [sink("n", 52)]))
    y = drawing.region(4.0, nmos_rows, left, right, "ptap1", False)

    # band: pairs on neighbouring tracks between vss shields; a pair that meets across the axis
    # swaps tracks there, and the ports' tracks lie level with rcdac1's ports
    shield = ("vss", "vss")
    tracks = [shield, ("source_p", "source_n"), ("source_n", "source_p"), shield,
              ("drain_p", "drain_n"), ("drain_n", "drain_p"), shield, ("zero_p", "zero_n"), shield]
    tracks += [(net, net) for net in ("tbias", "ibias")] + [("ibias", "pbias"), ("pbias", "pbias")]
    tracks += [("cm_tail", "cm_tail"), ("cm_sense", "cm_sense"), ("vcm", "cm_sense"), ("cm_ref", "cm_ctrl"),
               ("cm_ctrl", "cm_ctrl"), ("rs_mid", "rs_mid"), ("vdd", "vdd")]
    tracks += [shield, ("voutn", "voutp"), shield, ("vinp", "vinn"), ("vinn", "vinp"), shield,
               ("voutp", "voutn"), shield]
    twists = [("source_p", 0.8, 2.4), ("drain_p", 0.8, 2.4), ("vinp", 0.8, 2.4), ("voutn", 4.0, 5.6)]
    y_track0 = y + 3.0
    y = y_track0 + len(tracks) * TRACK_PITCH + 3.0

    # pmos rows: loads and cm control loads in common centroid, the second stage by the axis,
    # the cm diodes mirrored, and the load and tail bias sources interleaved about the axis
    pmos_rows = [
        halves([load("p"), control("p")], [load("n"), control("n")], gap=0.8),
        halves([load("n"), control("n")], [load("p"), control("p")], gap=0.8),
        halves([cm_diode("p"), second_stage("p")], [cm_diode("n"), second_stage("n")], gap=2.0),
    ]

    def bias_source(net):
        return mos("pmos", 1.5, 24, 1, net, "pbias", "vdd")

    centre_diode = bias_source("pbias")
    pmos_rows.append(halves([bias_source("pbias"), bias_source("tbias")],
                            [bias_source("pbias"), bias_source("tbias")],
                            middle=centre_diode.width + 2.0, centre=[(0.0, centre_diode)]))
    y = drawing.region(y, pmos_rows, left, right, "ntap1", True) + 3.0

    # passives: each half's resistors side by side in one orientation and its caps beside them
    sense_unit = 291.65 / 5

    def bank(side):
        rows = [(11.4, "zero_" + side, "vout" + side, None), (sense_unit, "vout" + side, None, None)]
        rows += [(sense_unit, None, "cm_sense" if unit == 4 else None, "right" if unit % 2 else "left")
                 for unit in range(1, 5)]
        rows += [(RS_HALF, "source_" + side, "rs_mid", None)]
        return drawing.resistor_bank(rows)

    def passives(side):
        return [drawing.capacitor(30.2, "drain_" + side, "zero_" + side),
                drawing.capacitor(5, "vout" + side, "cm_sense"), bank(side)]

    y = drawing.region(y, [halves(passives("p"), passives("n"), gap=8.0, middle=PASSIVE_MIDDLE)],
                       left, right, "ptap1", False)

    cell_top = y + 4.0
    # supply and bias verticals run just inside the tap columns, where no row holds a device
    drawing.route(tracks, y_track0, twists, ["voutn", "vinp", "vinn", "voutp", "vcm"], [("vdd", left + 3.6)],
                  [("vss", left + 3.6), ("ibias", left + 6.0)], cell_top, (left + 2.0, right - 2.0))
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
