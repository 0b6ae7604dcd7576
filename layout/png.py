import os

import pya

gds = globals().get("gds", "build/gds/cusp_core.gds")
png = globals().get("png", "doc/cusp_core_layout.png")
properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image(png, 1000, 1000)
