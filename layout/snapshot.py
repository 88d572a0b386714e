# writes doc/figures/CELL_layout.png from build/gds/CELL.gds for each cell named in $cells (make snapshot)
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for name in cells.split(","):
    view = pya.LayoutView()
    view.load_layout(os.path.join(root, "build", "gds", name + ".gds"), True)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = 1200
    height = max(200, min(1200, int(width * box.height() / box.width()) + 40))
    view.save_image(os.path.join(root, "doc", "figures", name + "_layout.png"), width, height)
