# drawing primitives shared by every block script in layout/:
# rectangles on named layers, wires, via stacks, labelled ports on metal, tap rings and kit PCell placement
import contextlib
import os

import pya

# sg13g2 layer numbers (gds layer, datatype)
LAYERS = {
    "activ": (1, 0),
    "gatpoly": (5, 0),
    "cont": (6, 0),
    "nsd": (7, 0),
    "metal1": (8, 0),
    "psd": (14, 0),
    "via1": (19, 0),
    "metal2": (10, 0),
    "via2": (29, 0),
    "metal3": (30, 0),
    "nwell": (31, 0),
    "via3": (49, 0),
    "metal4": (50, 0),
    "via4": (66, 0),
    "metal5": (67, 0),
    "topvia1": (125, 0),
    "topmetal1": (126, 0),
    "topvia2": (133, 0),
    "topmetal2": (134, 0),
}
METALS = ["metal1", "metal2", "metal3", "metal4", "metal5", "topmetal1", "topmetal2"]
# pin and text layers share the metal's layer number
PIN_LAYERS = {metal: (LAYERS[metal][0], 2) for metal in METALS}
TEXT_LAYERS = {metal: (LAYERS[metal][0], 25) for metal in METALS}

# cut between a metal and the one above it: (cut layer, cut size, enclosure below, enclosure above),
# the kit's minimum cut sizes with an enclosure that meets the end-of-line rules on every side
CUTS = {
    "metal1": ("via1", 0.19, 0.05, 0.05),
    "metal2": ("via2", 0.19, 0.1, 0.1),
    "metal3": ("via3", 0.19, 0.1, 0.1),
    "metal4": ("via4", 0.19, 0.1, 0.1),
    "metal5": ("topvia1", 0.42, 0.1, 0.42),
    "topmetal1": ("topvia2", 0.9, 0.5, 0.5),
}
# minimum widths, so that a landing square is never narrower than its metal may be
MIN_WIDTH = {"metal1": 0.16, "metal2": 0.2, "metal3": 0.2, "metal4": 0.2, "metal5": 0.2,
             "topmetal1": 1.64, "topmetal2": 2.0}


class Drawing:
    """Shapes of one cell, all placed through the current transformation (identity by default)."""

    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.trans = pya.DCplxTrans()

    @contextlib.contextmanager
    def transformed(self, trans):
        # draw a part in local coordinates, for example one half of a mirrored pair
        saved = self.trans
        self.trans = saved * trans
        try:
            yield
        finally:
            self.trans = saved

    def layer(self, name):
        spec = LAYERS[name] if isinstance(name, str) else name
        return self.layout.layer(*spec)

    # rectangles and wires

    def rect(self, name, x1, y1, x2, y2):
        box = self.trans * pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.layer(name)).insert(box)

    def square(self, name, x, y, size):
        self.rect(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, name, x1, x2, y, width):
        self.rect(name, x1, y - width / 2, x2, y + width / 2)

    def vwire(self, name, x, y1, y2, width):
        self.rect(name, x - width / 2, y1, x + width / 2, y2)

    # vias

    def via(self, name, x, y, size, below, above, enclosure):
        # one cut with its landing squares on the metals below and above (either may be None)
        self.square(name, x, y, size)
        for metal in (below, above):
            if metal:
                self.square(metal, x, y, size + 2 * enclosure)

    def via_up(self, lower, x, y, landing):
        # one cut from metal `lower` to the metal above, with square landings of the given size on both
        cut, size, _, _ = CUTS[lower]
        self.via(cut, x, y, size, lower, METALS[METALS.index(lower) + 1], (landing - size) / 2)

    def via_array(self, name, x1, y1, x2, y2, size, pitch, margin):
        # cuts only, centred in the box, for wide straps and plates
        count_x = max(1, int((x2 - x1 - 2 * margin - size) / pitch) + 1)
        count_y = max(1, int((y2 - y1 - 2 * margin - size) / pitch) + 1)
        start_x = (x1 + x2) / 2 - (count_x - 1) * pitch / 2
        start_y = (y1 + y2) / 2 - (count_y - 1) * pitch / 2
        for column in range(count_x):
            for row in range(count_y):
                self.square(name, start_x + column * pitch, start_y + row * pitch, size)

    def via_stack(self, lower, upper, x, y):
        # a drawn stack of single cuts from metal `lower` up to metal `upper`, centred on (x, y)
        first, last = METALS.index(lower), METALS.index(upper)
        for index in range(first, last):
            metal, above = METALS[index], METALS[index + 1]
            cut, size, below_enclosure, above_enclosure = CUTS[metal]
            self.square(cut, x, y, size)
            self.square(metal, x, y, max(size + 2 * below_enclosure, MIN_WIDTH[metal]))
            self.square(above, x, y, max(size + 2 * above_enclosure, MIN_WIDTH[above]))

    def stack(self, bottom, top, x, y, columns=2, rows=2):
        # the kit's via_stack PCell, bottom and top named as the PCell names them ("Metal1", "TopMetal1")
        pcell = self.pcell("via_stack", b_layer=bottom, t_layer=top, vn_columns=columns, vn_rows=rows)
        self.place(pcell, x, y)
        if bottom == "Metal1" and top == "Metal3":
            self.rect("metal2", x - 0.3, y - 0.3, x + 0.3, y + 0.3)

    # kit devices and child cells

    def pcell(self, name, **params):
        # a variant of one of the kit's SG13_dev PCells; give sizes as strings, such as "2u"
        return self.layout.create_cell(name, "SG13_dev", params)

    def place(self, child, x, y, rotation=0, mirror=False):
        # a kit PCell variant or a child cell of the project, under the current transformation
        trans = self.trans * pya.DCplxTrans(1, rotation, mirror, x, y)
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))
        return trans

    # ports and labels

    def port(self, net, metal, x1, y1, x2, y2):
        # a port of the cell: the metal, its pin shape and its text, named as the schematic's port
        self.rect(metal, x1, y1, x2, y2)
        self.rect(PIN_LAYERS[metal], x1, y1, x2, y2)
        self.label(net, metal, (x1 + x2) / 2, (y1 + y2) / 2)

    def label(self, net, metal, x, y):
        point = self.trans * pya.DPoint(x, y)
        text = pya.DText(net, pya.DTrans(point.x, point.y))
        self.cell.shapes(self.layer(TEXT_LAYERS[metal])).insert(text)

    # substrate and well ties

    def tap_ring(self, kind, x1, y1, x2, y2, width=1.0):
        # ptap1 (vss) or ntap1 (vdd) around the box x1..x2, y1..y2, outside it, with Metal1 on all four sides
        # side bars stop short of the corners because abutting taps break the contact spacing
        gap = 0.3
        bars = [
            (x1 - width, y1 - width, x2 + width, y1),
            (x1 - width, y2, x2 + width, y2 + width),
            (x1 - width, y1 + gap, x1, y2 - gap),
            (x2, y1 + gap, x2 + width, y2 - gap),
        ]
        for bx1, by1, bx2, by2 in bars:
            self.place(self.pcell(kind, w="%.3fu" % (bx2 - bx1), l="%.3fu" % (by2 - by1)), bx1, by1)
        inset = 0.08
        self.rect("metal1", x1 - width + inset, y1 - width + inset, x1 - inset, y2 + width - inset)
        self.rect("metal1", x2 + inset, y1 - width + inset, x2 + width - inset, y2 + width - inset)
        if kind == "ptap1":
            grow = 0.03
            self.rect("psd", x1 - width - grow, y1 - width - grow, x1 + grow, y2 + width + grow)
            self.rect("psd", x2 - grow, y1 - width - grow, x2 + width + grow, y2 + width + grow)


def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout


def find_ports(cell):
    # the labelled ports of a drawn cell: {net: (metal, point)}
    ports = {}
    for metal, spec in TEXT_LAYERS.items():
        layer = cell.layout().find_layer(*spec)
        if layer is None:
            continue
        for shape in cell.shapes(layer).each():
            if shape.is_text():
                ports[shape.text_string] = (metal, shape.text_dpos)
    return ports


def write_cells(layout, cells):
    # one gds a cell under build/gds, each holding the cell and everything under it
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "gds")
    os.makedirs(folder, exist_ok=True)
    for cell in cells:
        options = pya.SaveLayoutOptions()
        options.select_cell(cell.cell_index())
        layout.write(os.path.join(folder, cell.name + ".gds"), options)
