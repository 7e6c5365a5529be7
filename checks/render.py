"""klayout -zz -r checks/render.py -rd gds=IN.gds -rd png=OUT.png : a picture of a layout (kit layer colours)."""
import os

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)  # noqa: F821
lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 1000)  # noqa: F821
