import os

import pya

UNIT_LENGTH = "48.955u"
UNIT_LENGTH_UM = 48.955
CAP_SIDE = "64.5u"
CAP_SIDE_UM = 64.5

LAYERS = {
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "metal1": (8, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "metal3": (30, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
    "nwell": (31, 0),
    "psd": (14, 0),
}
PIN_LAYERS = {"metal2": (10, 2), "metal3": (30, 2)}
TEXT_LAYERS = {"metal2": (10, 25), "metal3": (30, 25)}


class Drawing:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.trans = pya.DCplxTrans()

    def layer(self, spec):
        return self.layout.layer(*spec)

    def rect(self, name, x1, y1, x2, y2):
        box = self.trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(LAYERS[name])).insert(box)

    def hwire(self, name, x1, x2, y, width):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.rect(name, x - width / 2, y1, x + width / 2, y2)

    def via(self, name, x, y, size, below, above, enclosure):
        half = size / 2
        self.rect(name, x - half, y - half, x + half, y + half)
        grow = half + enclosure
        for metal in (below, above):
            if metal:
                self.rect(metal, x - grow, y - grow, x + grow, y + grow)

    def via1(self, x, y):
        self.via("via1", x, y, 0.19, "metal1", "metal2", 0.05)

    def via_array(self, name, x1, y1, x2, y2, size, pitch, margin):
        count_x = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
        count_y = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
        start_x = (x1 + x2) / 2 - (count_x - 1) * pitch / 2
        start_y = (y1 + y2) / 2 - (count_y - 1) * pitch / 2
        for column in range(count_x):
            for row in range(count_y):
                x = start_x + column * pitch
                y = start_y + row * pitch
                self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def place(self, pcell, x, y):
        trans = self.trans * pya.DCplxTrans(1, 0, False, x, y)
        self.cell.insert(pya.DCellInstArray(pcell.cell_index(), trans))

    def stack(self, bottom, top, x, y, columns=2, rows=2):
        pcell = self.layout.create_cell("via_stack", "SG13_dev", {
            "b_layer": bottom, "t_layer": top,
            "vn_columns": columns, "vn_rows": rows})
        self.place(pcell, x, y)
        if bottom == "Metal1" and top == "Metal3":
            self.rect("metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    def port(self, net, metal, x1, y1, x2, y2):
        box = pya.DBox(x1, y1, x2, y2)
        self.cell.shapes(self.layer(LAYERS[metal])).insert(box)
        self.cell.shapes(self.layer(PIN_LAYERS[metal])).insert(box)
        text = pya.DText(net, pya.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layer(TEXT_LAYERS[metal])).insert(text)


def draw_tap_ring(drawing, kind, x1, y1, x2, y2, width=1.0):
    # side bars stop short of the corners because abutting taps break the contact spacing
    gap = 0.3
    bars = [
        (x1 - width, y1 - width, x2 + width, y1),
        (x1 - width, y2, x2 + width, y2 + width),
        (x1 - width, y1 + gap, x1, y2 - gap),
        (x2, y1 + gap, x2 + width, y2 - gap),
    ]
    for bx1, by1, bx2, by2 in bars:
        pcell = drawing.layout.create_cell(kind, "SG13_dev", {
            "w": "%.3fu" % (bx2 - bx1), "l": "%.3fu" % (by2 - by1)})
        drawing.place(pcell, bx1, by1)
    inset = 0.08
    drawing.rect("metal1", x1 - width + inset, y1 - width + inset, x1 - inset, y2 + width - inset)
    drawing.rect("metal1", x2 + inset, y1 - width + inset, x2 + width - inset, y2 + width - inset)
    if kind == "ptap1":
        grow = 0.03
        drawing.rect("psd", x1 - width - grow, y1 - width - grow, x1 + grow, y2 + width + grow)
        drawing.rect("psd", x2 - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow)


def draw_switch(drawing, kind, width, fingers, x, y, mirror_x, flip_y, axis):
    # drawn upright in local coordinates: sources below, drains and gate above
    finger_width = width / fingers
    pcell = drawing.layout.create_cell(kind, "SG13_dev", {
        "w": "%gu" % width, "l": "0.13u", "ng": str(fingers)})

    saved = drawing.trans
    local = pya.DCplxTrans(1, 0, flip_y, x, y)
    if mirror_x:
        local = pya.DCplxTrans(1, 180, True, 2 * axis, 0) * local
    drawing.trans = saved * local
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
    drawing.via1(-1.3, top + 0.32)

    drawing.trans = saved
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
    cap_y = 70.0
    gap_column = 6.0
    gap_row = 20.0
    pitch_x = CAP_SIDE_UM + gap_column
    pitch_y = CAP_SIDE_UM + gap_row
    east = cap_x + 3 * pitch_x + CAP_SIDE_UM + 0.6 + 5.0

    row_x = 90.0
    row_y = 7.0
    row_pitch = 2.0
    dummies = 2
    sequence = "ABCDDCBAABCDDCBA"

    # resistor row, every unit in the same orientation
    resistor = layout.create_cell("rppd", "SG13_dev", {
        "w": "0.5u", "l": UNIT_LENGTH, "b": "0"})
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
        tap = layout.create_cell("ptap1", "SG13_dev", {
            "w": "%.3fu" % ((dummies - 1) * row_pitch + 0.9), "l": "1u"})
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
    terminal_levels = {"A": (7, 5), "B": (8, 6), "C": (6, 5), "D": (5, 6)}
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
    draw_tap_ring(drawing, "ntap1", ring_left, pmos_low, ring_right, pmos_high)
    draw_tap_ring(drawing, "ptap1", ring_left, nmos_low, ring_right, nmos_high)

    # source bars joined across the axis
    drawing.hwire("metal1", source_p.x, source_pn.x, source_p.y, 0.3)
    drawing.hwire("metal1", source_n.x, source_nn.x, source_n.y, 0.3)

    # drains to the rdac1 units
    (dac1p_start, _), (dac1n_start, _) = ends["C"], ends["D"]
    for drain_top, drain_bottom, start in ((drain_p, drain_n, dac1p_start), (drain_pn, drain_nn, dac1n_start)):
        drawing.via1(drain_top.x, drain_top.y)
        drawing.via1(drain_bottom.x, drain_bottom.y)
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
    drawing.via1(axis, source_n.y)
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

    # summing nodes from the row to the east edge
    # vgp steps down past the row end to keep the two long wires apart
    vgn_y = level_y(6, "top")
    vgp_row_y = level_y(5, "top")
    vgp_y = vgp_row_y - 3.4
    row_end = row_x + slots * row_pitch + 1.0
    vgp_x = min(ends["A"][1][0], ends["C"][1][0])
    vgn_x = min(ends["B"][1][0], ends["D"][1][0])
    drawing.hwire("metal2", vgp_x - 0.2, row_end + 0.2, vgp_row_y, 0.4)
    drawing.vwire("metal2", row_end, vgp_y - 0.2, vgp_row_y + 0.2, 0.4)
    drawing.hwire("metal2", row_end - 0.2, east, vgp_y, 0.4)
    drawing.hwire("metal2", vgn_x - 0.2, east, vgn_y, 0.4)
    drawing.port("vgp", "metal2", east - 2.0, vgp_y - 1.0, east, vgp_y + 1.0)
    drawing.port("vgn", "metal2", east - 2.0, vgn_y - 1.0, east, vgn_y + 1.0)

    # c1 array, ABBA over BAAB, A on vgp and voutn
    capacitor = layout.create_cell("cmim", "SG13_dev", {"w": CAP_SIDE, "l": CAP_SIDE})
    for column in range(4):
        for row in range(2):
            drawing.place(capacitor, cap_x + column * pitch_x, cap_y + row * pitch_y)

    def array_rect(name, x1, y1, x2, y2, both=True):
        drawing.rect(name, cap_x + x1, cap_y + y1, cap_x + x2, cap_y + y2)
        if both:
            span = 4 * pitch_x - gap_column
            drawing.rect(name, cap_x + span - x2, cap_y + y1, cap_x + span - x1, cap_y + y2)

    def array_vias(name, x1, y1, x2, y2, size, pitch, margin):
        span = 4 * pitch_x - gap_column
        drawing.via_array(name, cap_x + x1, cap_y + y1, cap_x + x2, cap_y + y2, size, pitch, margin)
        drawing.via_array(name, cap_x + span - x2, cap_y + y1, cap_x + span - x1, cap_y + y2,
                          size, pitch, margin)

    px, py = pitch_x, pitch_y

    # top plates: vgp on TopMetal1, vgn crossing it on TopMetal2
    array_rect("topmetal1", px + 50, py + 20, 2 * px + 14.5, py + 44, both=False)
    for layer in ("topmetal1", "metal5"):
        array_rect(layer, 40, 76.5, 48, py + 3)
        array_rect(layer, 40, 76.5, px + 20, 80.5)
        array_rect(layer, px + 12, 61.5, px + 20, 80.5)
    array_rect("topmetal2", 20, 56, 28, 72.5)
    array_rect("topmetal2", 20, 68.5, px + 50, 72.5)
    array_rect("topmetal2", px + 42, 68.5, px + 50, py + 8)
    array_vias("topvia2", 20, 56, 28, 62.5, 0.9, 2.0, 0.6)
    array_vias("topvia2", px + 42, py + 1.5, px + 50, py + 8, 0.9, 2.0, 0.6)

    # bottom plates: voutn on Metal5, voutp crossing it on Metal4
    array_rect("metal5", px + 50, py + 20, 2 * px + 14.5, py + 44, both=False)
    array_rect("metal5", px + 60, 20, 2 * px + 4.5, 44, both=False)
    array_rect("metal5", 20, 64, 28, 68.5)
    array_rect("metal5", px + 42, 80.0, px + 50, py)
    array_rect("metal4", 20, 65, 28, 72.5)
    array_rect("metal4", 20, 68.5, px + 50, 72.5)
    array_rect("metal4", px + 42, 68.5, px + 50, 82.5)
    array_vias("via4", 20, 65.2, 28, 68.3, 0.19, 0.5, 0.1)
    array_vias("via4", px + 42, 80.2, px + 50, 82.3, 0.19, 0.5, 0.1)

    # summing-node drops from the array to the row wires
    vgp_drop = cap_x + 2 * px - gap_column / 2
    drawing.rect("topmetal1", vgp_drop - 7, vgp_y - 0.82, vgp_drop + 7, cap_y + 44)
    drawing.stack("Metal2", "TopMetal1", vgp_drop, vgp_y)
    vgn_drop = cap_x + 3 * px + 6
    drawing.rect("topmetal1", vgn_drop - 4, vgn_y - 0.82, vgn_drop + 4, cap_y + 10)
    drawing.stack("Metal2", "TopMetal1", vgn_drop, vgn_y)

    # outputs from the corner units to the east edge
    for net, row in (("voutp", 0), ("voutn", 1)):
        y = cap_y + row * py + 32
        drawing.rect("metal5", cap_x + 3 * px + 60, y - 4, east, y + 4)
        drawing.stack("Metal3", "Metal5", east - 1.0, y)
        drawing.port(net, "metal3", east - 2.0, y - 1.0, east, y + 1.0)

    return cell


if __name__ == "__main__":
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    draw_rcdac1(layout)
    os.makedirs("build/gds", exist_ok=True)
    layout.write("build/gds/rcdac1.gds")
