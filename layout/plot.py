import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_HOME = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
KIT_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech",
                              "sg13g2.lyp")

# drawn layers only: markers and heat layers hide the devices
DEVICES = {(1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0),
           (67, 0), (125, 0), (126, 0), (36, 0), (128, 0), (31, 0), (8, 25), (10, 25), (30, 25)}

# active, routing and the power grid; pins, labels, poly and markers left out
ROUTING = {(1, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0), (49, 0), (50, 0), (66, 0), (67, 0),
           (125, 0), (126, 0), (133, 0), (134, 0)}

# picture width in pixels, height from the block's aspect
DRAWN = {"pretia": 1000, "postamp": 1000, "bias_ref": 600, "bias_dist": 600}

PICTURES = {
    "gain_ctrl": (os.path.join(ROOT, "build", "flow", "results", "ihp-sg13g2", "gain_ctrl", "base", "6_final.gds"),
                  os.path.join(ROOT, "doc", "gain_ctrl_layout.png"),
                  os.path.join(FLOW_HOME, "platforms", "ihp-sg13g2", "sg13g2.lyp"), ROUTING, (520, 540), "make flow"),
}

# klayout -zz -rd block=NAME -r layout/plot.py
name = globals().get("block", "pretia")
if name in DRAWN:
    gds, png = os.path.join(ROOT, "build", "gds", f"{name}.gds"), os.path.join(ROOT, "doc", f"{name}_layout.png")
    properties, shown, make = KIT_PROPERTIES, DEVICES, f"make {os.path.relpath(gds, ROOT)}"
elif name in PICTURES:
    gds, png, properties, shown, (width, height), make = PICTURES[name]
else:
    raise SystemExit(f"unknown block '{name}': choose from {', '.join(list(DRAWN) + list(PICTURES))}")
if not os.path.isfile(gds):
    raise SystemExit(f"{gds} is missing: run {make} first")
if name in DRAWN:
    drawn = pya.Layout()
    drawn.read(gds)
    extent = drawn.top_cell().dbbox()
    width = DRAWN[name]
    height = max(200, round(width * extent.height() / extent.width()) + 40)

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
if name in DRAWN:
    view.set_config("text-font", "0")
    view.set_config("default-text-size", "2")
else:
    view.set_config("text-visible", "false")
it = view.begin_layers()
while not it.at_end():
    node = it.current()
    node.visible = (node.source_layer, node.source_datatype) in shown
    it.next()
view.max_hier()
view.zoom_fit()
view.save_image(png, width, height)
print(f"wrote {png}")
