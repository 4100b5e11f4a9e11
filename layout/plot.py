import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "pretia.gds")
PNG = os.path.join(ROOT, "doc", "pretia_layout.png")
PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# drawn layers only: markers and heat layers hide the devices
SHOWN = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0),
         (67, 0), (125, 0), (126, 0), (36, 0), (128, 0), (31, 0), (8, 25), (10, 25), (30, 25)}

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-font", "0")
view.set_config("default-text-size", "2")
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 1000, 660)
print(f"wrote {PNG}")
