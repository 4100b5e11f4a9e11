import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
GDS = os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "gain_ctrl", "base", "6_final.gds")
PNG = os.path.join(ROOT, "doc", "gain_ctrl_layout.png")
PROPERTIES = os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "sg13g2.lyp")

# active, routing and the power grid; pins, labels, poly and markers left out
SHOWN = {(1, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
         (125, 0), (126, 0), (133, 0), (134, 0)}

if not os.path.isfile(GDS):
    raise SystemExit(f"{GDS} is missing: run sh logic/flow.sh first")

view = pya.LayoutView()
view.load_layout(GDS, False)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in SHOWN
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 520, 540)
print(f"wrote {PNG}")
