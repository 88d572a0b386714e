# writes doc/figures/integrator1_layout.png from build/gds/integrator1.gds (make snapshot)
import os

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
view = pya.LayoutView()
view.load_layout(os.path.join(root, "build", "gds", "integrator1.gds"), True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.zoom_fit()
view.save_image(os.path.join(root, "doc", "figures", "integrator1_layout.png"), 1200, 560)
