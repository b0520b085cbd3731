# ---------------------------------------------------------------------------
# picture.py: PNG of a GDS in the kit's colours, by KLayout
# ---------------------------------------------------------------------------
"""Run as: klayout -zz -rd gds=IN.gds -rd png=OUT.png -r layout/picture.py"""

import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821 (set by -rd)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()
view.zoom_fit()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.save_image(png, 1000, 900)  # noqa: F821
