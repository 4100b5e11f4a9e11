import os

import pya

# device sizes
STAGE = {"w": "88u", "l": "0.3u", "ng": 16}
BLEED = {"w": "24u", "l": "2u", "ng": 6}
LOAD = {"w": "4u", "l": "26.75u"}
LOCAL = {"w": "1u", "l": "20.74u"}
RF2_SEGMENT = {"w": "0.5u", "l": "19.3u"}
RF3 = {"w": "0.5u", "l": "19.3u"}
CF1 = {"w": "7u", "l": "7u"}
CLAMP = {"w": "2u", "l": "0.13u", "ng": 1}

# floorplan, um
STAGE_GAP = 2.4
RES_GAP = 1.0
WIRE = 0.5
TRACK = 0.5
RAIL = 2.0
COLUMN_Y = 2.5

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds", "pretia.gds")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("pretia")
layer = {name: layout.layer(*spec) for name, spec in LAYERS.items()}


def um(value):
    return float(str(value).rstrip("u"))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def pcell(name, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise RuntimeError(f"SG13_dev has no {name}: set KLAYOUT_PATH to the kit's klayout folder")
    return cell


def place(parent, cell, x, y):
    parent.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def shapes_of(cell, name, x=0.0, y=0.0):
    # the pmos PCell draws some strips twice, so keep one of each.
    found = {}
    it = cell.begin_shapes_rec(layer[name])
    while not it.at_end():
        shape = it.shape().dbbox().transformed(it.dtrans()).moved(x, y)
        found[(shape.left, shape.bottom, shape.right, shape.top)] = shape
        it.next()
    return sorted(found.values(), key=lambda b: (b.left, b.bottom))


def parts(cell, x, y):
    strips = shapes_of(cell, "Metal1", x, y)
    gates = shapes_of(cell, "GatPoly", x, y)
    active = max(shapes_of(cell, "Activ", x, y), key=lambda b: b.area())
    return strips[0::2], strips[1::2], gates, active


def gate_bar(cell, gates, edge, down):
    # poly bar, contacts and strap
    sign = -1 if down else 1
    ends = gates[0].center().x - 0.18, gates[-1].center().x + 0.18
    box(cell, "GatPoly", min(gates[0].left, ends[0]), edge, max(gates[-1].right, ends[1]), edge + sign * 0.36)
    for gate in gates:
        cx = gate.center().x
        box(cell, "Cont", cx - 0.08, edge + sign * 0.10, cx + 0.08, edge + sign * 0.26)
    return ends, tuple(sorted((edge + sign * 0.02, edge + sign * 0.40)))


def source_vias(cell, strips, rows, reach_to):
    for strip in strips:
        cx = strip.center().x
        box(cell, "Metal1", cx - 0.105, min(rows) - 0.145, cx + 0.105, max(rows) + 0.145)
        for cy in rows:
            box(cell, "Via1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095)
        box(cell, "Metal2", cx - 0.15, min(min(rows) - 0.15, reach_to), cx + 0.15, max(max(rows) + 0.15, reach_to))


def via(cell, x, y, bottom, top, columns=1, rows=1, pad=0.4):
    # pads of at least 0.4 um keep the inner metals above their minimum area.
    first, last = METALS.index(bottom), METALS.index(top)
    for level in range(first, last):
        size, space, enclosure = (0.42, 0.42, 0.1) if CUTS[level] == "TopVia1" else (0.19, 0.29, 0.05)
        width = columns * size + (columns - 1) * space
        height = rows * size + (rows - 1) * space
        for i in range(columns):
            for j in range(rows):
                cx = x - width / 2 + i * (size + space)
                cy = y - height / 2 + j * (size + space)
                box(cell, CUTS[level], cx, cy, cx + size, cy + size)
        half = max(pad, width + 2 * enclosure) / 2, max(pad, height + 2 * enclosure) / 2
        box(cell, METALS[level], x - half[0], y - half[1], x + half[0], y + half[1])
        if level == last - 1:
            if METALS[last] == "TopMetal1":
                half = max(1.64, width + 0.84) / 2, max(1.64, height + 0.84) / 2
            box(cell, METALS[last], x - half[0], y - half[1], x + half[0], y + half[1])


def head(x0, w, y0, l, end):
    # head centre, end 0 at the bottom
    return x0 + w / 2, (y0 - 0.28) if end == 0 else (y0 + l + 0.28)


def label(name, metal, x1, y1, x2, y2):
    number = LAYERS[metal][0]
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


# stage cell
stage = layout.create_cell("stage")
nmos, pmos = pcell("nmos", STAGE), pcell("pmos", BLEED)
n_width = max(b.right for b in shapes_of(nmos, "Activ"))
p_width = max(b.right for b in shapes_of(pmos, "Activ"))
width = max(n_width, p_width)
reach = STAGE_GAP / 2 + WIRE / 2
place(stage, nmos, (width - n_width) / 2, 0)
n_sources, n_drains, n_gates, n_active = parts(nmos, (width - n_width) / 2, 0)

# gain device
n_ends, STRAP = gate_bar(stage, n_gates, n_gates[0].bottom, down=True)
box(stage, "Metal1", -reach, STRAP[0], n_ends[1], STRAP[1])
BAR = (n_active.top + 0.4, n_active.top + 0.8)
for strip in n_drains:
    box(stage, "Metal1", strip.left, n_active.top, strip.right, BAR[0])
RAIL_TOP = STRAP[0] - 0.8
count = max(1, min(4, int((n_active.height() - 0.6) / 0.48) + 1))
source_vias(stage, n_sources, [n_active.bottom + 0.3 + 0.48 * j for j in range(count)], RAIL_TOP - 0.4)

# bleed source
bleed_y = BAR[1] + 0.4
place(stage, pmos, (width - p_width) / 2, bleed_y)
p_sources, p_drains, p_gates, p_active = parts(pmos, (width - p_width) / 2, bleed_y)
for strip in p_drains:
    box(stage, "Metal1", strip.left, BAR[0], strip.right, p_active.bottom)
box(stage, "Metal1", min(n_drains[0].left, p_drains[0].left), BAR[0], width + reach, BAR[1])
p_ends, VB_STRAP = gate_bar(stage, p_gates, p_gates[0].top, down=False)
box(stage, "Metal1", -reach, VB_STRAP[0], width + reach, VB_STRAP[1])
TAP_Y = VB_STRAP[1] + 0.6
VDD_LINE = (TAP_Y - 0.5, TAP_Y + 1.5)
count = max(1, min(4, int((p_active.height() - 0.6) / 0.48) + 1))
source_vias(stage, p_sources, [p_active.top - 0.3 - 0.48 * j for j in range(count)], VDD_LINE[0] + 0.4)

# stage row
pitch = width + STAGE_GAP
for k in range(3):
    place(top, stage, k * pitch, 0)
taps = [k * pitch + width + STAGE_GAP / 2 for k in range(3)]
nets = ("d1", "d2", "TIAO")
row_left, row_right = -reach, taps[2] + reach
box(top, "NWell", row_left, bleed_y - 0.31, row_right, TAP_Y + 1.31)
place(top, pcell("ntap1", {"w": f"{round(row_right - row_left - 0.6, 2)}u", "l": "1u"}), row_left + 0.3, TAP_Y)
for cx in [row_left + 1.0 + 2.0 * i for i in range(int((row_right - row_left - 1.0) / 2.0))]:
    via(top, cx, TAP_Y + 0.5, "Metal1", "Metal2", columns=2, rows=1)

# drain risers
TRACKS = {"d1": VDD_LINE[1] + 0.7, "d2": VDD_LINE[1] + 1.9, "TIAO": VDD_LINE[1] + 3.1}
box(top, "Metal1", taps[0] - WIRE / 2, STRAP[0], taps[0] + WIRE / 2, BAR[1])
box(top, "Metal1", taps[1] - WIRE / 2, STRAP[0], taps[1] + WIRE / 2, BAR[1])
for net, x in zip(nets, taps):
    via(top, x, sum(BAR) / 2, "Metal1", "Metal3")
    box(top, "Metal3", x - 0.3, sum(BAR) / 2, x + 0.3, TRACKS[net] + TRACK / 2)
    via(top, x, TRACKS[net] + TRACK / 2, "Metal2", "Metal3")

# load array
ARRAY_Y = TRACKS["TIAO"] + TRACK + 1.8
array = [("dummy", LOAD), ("r1", LOAD), ("rs2", LOCAL), ("r2", LOAD), ("rf1", LOCAL), ("r3", LOAD), ("dummy", LOAD)]
array_width = sum(um(size["w"]) for _, size in array) + RES_GAP * (len(array) - 1)
x = (taps[2] - STAGE_GAP / 2 - array_width) / 2
loads = []
for name, size in array:
    place(top, pcell("rppd", {"w": size["w"], "l": size["l"], "b": 0}), x, ARRAY_Y)
    loads.append((name, x, um(size["w"]), um(size["l"])))
    x += um(size["w"]) + RES_GAP
array_at = {name: (x0, w, l) for name, x0, w, l in loads}
load_heads = (ARRAY_Y - 0.43, ARRAY_Y - 0.13)
for left, right in (("r1", "rs2"), ("r2", "rf1")):
    box(top, "Metal1", array_at[left][0] + array_at[left][1] - 0.5, load_heads[0], array_at[right][0] + 0.5, load_heads[1])

# drops to the tracks
ends_of = {net: [x] for net, x in zip(nets, taps)}
for name, end, net in (("r1", 0, "d1"), ("r2", 0, "d2"), ("r3", 0, "TIAO"), ("rs2", 1, "d2"), ("rf1", 1, "TIAO")):
    x0, w, l = array_at[name]
    cx, cy = head(x0, w, ARRAY_Y, l, end)
    via(top, cx, cy, "Metal1", "Metal3", columns=2 if w > 2 else 1)
    ty = TRACKS[net] + TRACK / 2
    box(top, "Metal3", cx - 0.3, ty, cx + 0.3, cy)
    via(top, cx, ty, "Metal2", "Metal3", columns=2)
    ends_of[net].append(cx)
for net, xs in ends_of.items():
    box(top, "Metal2", min(xs) - 0.5, TRACKS[net], max(xs) + 0.5, TRACKS[net] + TRACK)

# supply rail and straps
load_top = ARRAY_Y + um(LOAD["l"]) + 0.13
rail_bottom = max(load_top, ARRAY_Y + um(LOCAL["l"]) + 1.5)
VDD_RAIL = (rail_bottom, rail_bottom + RAIL)
array_left, array_right = loads[0][1], loads[-1][1] + loads[-1][2]
straps = array_left - 1.5, row_right + 1.5
assert straps[0] + 0.8 < min(min(xs) for xs in ends_of.values()) - 0.5, "left supply strap crosses a track"
for metal in ("Metal1", "Metal2"):
    box(top, metal, straps[0] - 0.5, VDD_RAIL[0], max(array_right + 0.5, straps[1] + 0.5), VDD_RAIL[1])
box(top, "Metal2", row_left, VDD_LINE[0], straps[1] + 0.5, VDD_LINE[1])
for x in straps:
    box(top, "Metal2", x - 0.5, VDD_LINE[0], x + 0.5, VDD_RAIL[1])
for cx in [array_left + 1.0 + 2.0 * i for i in range(int((array_right - array_left) / 2.0))]:
    via(top, cx, sum(VDD_RAIL) / 2, "Metal1", "Metal2", columns=2, rows=3)
for name, x0, w, l in loads:
    if name not in ("rs2", "rf1") and rail_bottom > load_top:
        box(top, "Metal1", x0 + 0.02, load_top, x0 + w - 0.02, rail_bottom)

# load dummies to VDD
for name, x0, w, l in (loads[0], loads[-1]):
    cx, cy = head(x0, w, ARRAY_Y, l, 0)
    via(top, cx, cy, "Metal1", "Metal2", columns=3)
    box(top, "Metal2", x0 + 0.5, cy - 0.2, x0 + w - 0.5, VDD_RAIL[0] + 0.5)

# feedback column
column = [("dummy", RF2_SEGMENT), ("rf3", RF3), ("rf2d", RF2_SEGMENT), ("rf2c", RF2_SEGMENT),
          ("rf2b", RF2_SEGMENT), ("rf2a", RF2_SEGMENT), ("dummy", RF2_SEGMENT)]
clamp = pcell("nmos", CLAMP)
clamp_x = -reach - 2.0 - max(b.right for b in shapes_of(clamp, "Activ"))
column_w = um(RF2_SEGMENT["w"])
column_pitch = column_w + RES_GAP
column_x = clamp_x - 1.0 - len(column) * column_pitch + RES_GAP
feedback = []
for i, (name, size) in enumerate(column):
    x0 = column_x + i * column_pitch
    place(top, pcell("rppd", {"w": size["w"], "l": size["l"], "b": 0}), x0, COLUMN_Y)
    feedback.append((name, x0, um(size["w"]), um(size["l"])))
column_at = {name: (x0, w, l) for name, x0, w, l in feedback}
low = (COLUMN_Y - 0.43, COLUMN_Y - 0.13)
high = (COLUMN_Y + um(RF2_SEGMENT["l"]) + 0.13, COLUMN_Y + um(RF2_SEGMENT["l"]) + 0.43)
for left, right, heads in (("rf2b", "rf2a", high), ("rf2d", "rf2c", high), ("rf2c", "rf2b", low), ("rf3", "rf2d", low)):
    box(top, "Metal1", column_at[left][0] + column_w / 2, heads[0], column_at[right][0] + column_w / 2, heads[1])
column_top = COLUMN_Y + max(um(RF2_SEGMENT["l"]), um(RF3["l"])) + 0.43
TIE = (column_top + 0.6, column_top + 1.4)

# input line
IN_LINE = STRAP
rf2a = column_at["rf2a"]
box(top, "Metal1", rf2a[0] + 0.02, IN_LINE[0], rf2a[0] + column_w - 0.02, low[1])
box(top, "Metal1", rf2a[0] + 0.02, IN_LINE[0], -STAGE_GAP / 2, IN_LINE[1])

# clamp
clamp_y = IN_LINE[1] + 0.7
place(top, clamp, clamp_x, clamp_y)
clamp_strips = [b.moved(clamp_x, clamp_y) for b in shapes_of(clamp, "Metal1")]
clamp_source, clamp_drain = clamp_strips[0], clamp_strips[-1]
clamp_top = clamp_y + um(CLAMP["w"])
gx = shapes_of(clamp, "GatPoly")[0].center().x + clamp_x
box(top, "GatPoly", gx - 0.15, clamp_top + 0.1, gx + 0.15, clamp_top + 0.55)
box(top, "Cont", gx - 0.08, clamp_top + 0.25, gx + 0.08, clamp_top + 0.41)
box(top, "Metal1", clamp_source.left, clamp_top + 0.2, gx + 0.13, clamp_top + 0.46)
box(top, "Metal1", clamp_source.left, IN_LINE[1] - 0.1, clamp_source.right, clamp_top + 0.46)
drain_x, drain_y = clamp_drain.center().x, clamp_y + um(CLAMP["w"]) / 2
box(top, "Metal1", drain_x - 0.105, drain_y - 0.25, drain_x + 0.105, drain_y + 0.25)
via(top, drain_x, drain_y, "Metal1", "Metal3")

# mid to the top plate
cap_size = um(CF1["w"]), um(CF1["l"])
cap_x, cap_y = column_x - 1.6 - cap_size[0], COLUMN_Y + 2.5
place(top, pcell("cmim", {"w": CF1["w"], "l": CF1["l"]}), cap_x, cap_y)
rf3 = column_at["rf3"]
mid_x, mid_y = cap_x + cap_size[0] / 2, low[0] - 0.3
via(top, rf3[0] + column_w / 2, sum(low) / 2, "Metal1", "Metal2")
box(top, "Metal2", mid_x, mid_y - 0.2, rf3[0] + column_w / 2 + 0.2, low[1] + 0.05)
via(top, mid_x, mid_y, "Metal2", "TopMetal1")
box(top, "TopMetal1", mid_x - 0.82, mid_y, mid_x + 0.82, cap_y + 0.35 + 1.64)

# FB goes round the column and under the ground rail, which shields it from IN.
VSS_RAIL = (RAIL_TOP - RAIL, RAIL_TOP)
FB_LINE = (VSS_RAIL[0] - 1.0, VSS_RAIL[0] - 0.4)
fb_x = cap_x - 0.6 - 1.2
fb_top = (rf3[0] + column_w / 2, COLUMN_Y + um(RF3["l"]) + 0.28)
via(top, fb_top[0], fb_top[1], "Metal1", "Metal3")
box(top, "Metal3", fb_x - 0.3, fb_top[1] - 0.3, fb_top[0], fb_top[1] + 0.3)
box(top, "Metal3", fb_x - 0.3, FB_LINE[0], fb_x + 0.3, fb_top[1] + 0.3)
box(top, "Metal3", fb_x - 0.3, FB_LINE[0], drain_x + 0.3, FB_LINE[1])
box(top, "Metal3", drain_x - 0.3, FB_LINE[0], drain_x + 0.3, drain_y)
via(top, fb_x, cap_y + 2.0, "Metal3", "Metal5", columns=2, rows=2)
box(top, "Metal5", fb_x - 0.4, cap_y + 1.5, cap_x, cap_y + 2.5)

# ground rail and taps
block_left = fb_x - 1.5
block_right = max(straps[1], array_right) + 1.5
for metal in ("Metal1", "Metal2"):
    box(top, metal, block_left, VSS_RAIL[0], block_right, VSS_RAIL[1])
tap_length = round(block_right - block_left - 1.0, 2)
place(top, pcell("ptap1", {"w": f"{tap_length}u", "l": "1u"}), block_left + 0.5, VSS_RAIL[0] + 0.5)
for cx in [block_left + 1.5 + 2.0 * i for i in range(int((block_right - block_left - 2.0) / 2.0))]:
    via(top, cx, sum(VSS_RAIL) / 2, "Metal1", "Metal2", columns=2, rows=2)

# column dummies to ground
# the right dummy reaches the rail in metal2, since IN passes under it in metal1.
left_dummy, right_dummy = feedback[0], feedback[-1]
box(top, "Metal1", left_dummy[1] + 0.02, VSS_RAIL[1] - 0.5, left_dummy[1] + column_w - 0.02, low[1])
cx, cy = head(right_dummy[1], column_w, COLUMN_Y, right_dummy[3], 0)
via(top, cx, cy, "Metal1", "Metal2")
via(top, cx, sum(high) / 2, "Metal1", "Metal2")
box(top, "Metal2", cx - 0.3, VSS_RAIL[1] - 0.5, cx + 0.3, high[1])
box(top, "Metal1", left_dummy[1], TIE[0], right_dummy[1] + column_w, TIE[1])
for _, x0, _, _ in (left_dummy, right_dummy):
    box(top, "Metal1", x0 + 0.02, high[0], x0 + column_w - 0.02, TIE[0])

# ports
label("IN", "Metal1", -STAGE_GAP / 2 - 0.8, IN_LINE[0], -STAGE_GAP / 2 - 0.3, IN_LINE[1])
label("TIAO", "Metal3", taps[2] - 0.3, BAR[1] + 0.5, taps[2] + 0.3, BAR[1] + 1.0)
label("VB", "Metal1", row_left, VB_STRAP[0], row_left + 0.5, VB_STRAP[1])
label("FB", "Metal3", fb_x - 0.3, fb_top[1] - 2.0, fb_x + 0.3, fb_top[1] - 1.0)
label("VDD", "Metal1", array_left, VDD_RAIL[0] + 0.5, array_left + 1.0, VDD_RAIL[1] - 0.5)
label("VSS", "Metal1", block_left + 0.2, VSS_RAIL[0] + 0.1, block_left + 1.2, VSS_RAIL[1] - 0.1)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
size = top.dbbox()
print(f"wrote {GDS}: {size.width():.2f} x {size.height():.2f} um")
