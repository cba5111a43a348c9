# ----------------------------------------------------------------------
# lv_pga_png.py  PNG view of the PGA layout, run inside KLayout
# ----------------------------------------------------------------------
import os

import pya

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawn layers only, so the view is not buried under implants
SHOWN = ["65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20", "71/20"]

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(LYP)
view.max_hier()

it = view.begin_layers()
while not it.at_end():
    props = it.current()
    source = props.source.split("@")[0]
    props.visible = source in SHOWN
    view.set_layer_properties(it, props)
    it.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(png, 640, 770)
