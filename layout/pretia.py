import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, gate_bar, head, label, parts, pcell, place, shapes_of, source_vias, start, save, um, via  # noqa: E402

# device sizes
STAGE = {"w": "88u", "l": "0.3u", "ng": 16}
BLEED = {"w": "24u", "l": "2u", "ng": 6}
LOAD = {"w": "4u", "l": "26.75u"}
LOCAL = {"w": "1u", "l": "20.74u"}
LOW_LOCAL = {"w": "1u", "l": "10.37u"}
RF2_SEGMENT = {"w": "0.5u", "l": "19.3u"}
RF3 = {"w": "0.5u", "l": "19.3u"}
RL_SEGMENT = {"w": "0.5u", "l": "17u"}
CF1 = {"w": "7u", "l": "7u"}
CLAMP = {"w": "2u", "l": "0.13u", "ng": 1}
INPUT_SWITCH = {"w": "10u", "l": "0.3u", "ng": 2}
SWITCH = {"w": "40u", "l": "0.3u", "ng": 8}
SINK = {"w": "2u", "l": "1u", "ng": 1}
INVERTERS = [
    ({"w": "1u", "l": "0.13u", "ng": 1}, {"w": "2u", "l": "0.13u", "ng": 1}),
    ({"w": "2u", "l": "0.13u", "ng": 1}, {"w": "4u", "l": "0.13u", "ng": 1}),
]

# floorplan, um
STAGE_GAP = 2.4
RES_GAP = 1.0
SWITCH_GAP = 2.0
FILL_GAP = 1.2
INVERTER_PITCH = 1.6
WIRE = 0.5
TRACK = 0.5
RAIL = 2.0
COLUMN_Y = 2.5

layout, top = start("pretia")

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
inverter_x = [row_left - 1.2 - INVERTER_PITCH * i for i in range(len(INVERTERS))]
well_left = inverter_x[-1] - 0.6
box(top, "NWell", well_left, bleed_y - 0.31, row_right, TAP_Y + 1.31)
place(top, pcell("ntap1", {"w": f"{round(row_right - well_left - 0.6, 2)}u", "l": "1u"}), well_left + 0.3, TAP_Y)
for cx in [well_left + 1.0 + 2.0 * i for i in range(int((row_right - well_left - 1.0) / 2.0))]:
    via(top, cx, TAP_Y + 0.5, "Metal1", "Metal2", columns=2, rows=1)

# drain risers
TRACKS = {"d1": VDD_LINE[1] + 0.7, "d2": VDD_LINE[1] + 1.9, "TIAO": VDD_LINE[1] + 3.1}
box(top, "Metal1", taps[0] - WIRE / 2, STRAP[0], taps[0] + WIRE / 2, BAR[1])
box(top, "Metal1", taps[1] - WIRE / 2, STRAP[0], taps[1] + WIRE / 2, BAR[1])
for net, x in zip(nets, taps):
    via(top, x, sum(BAR) / 2, "Metal1", "Metal3")
    box(top, "Metal3", x - 0.3, sum(BAR) / 2, x + 0.3, TRACKS[net] + TRACK / 2)
    via(top, x, TRACKS[net] + TRACK / 2, "Metal2", "Metal3")

# switch row between the tracks and the load array
SWITCH_BAR = (TRACKS["TIAO"] + TRACK + 0.6, TRACKS["TIAO"] + TRACK + 1.1)
switch_y = SWITCH_BAR[1] + 0.78
LO_LINE = (switch_y - 0.58, switch_y - 0.2)
SWITCH_TOP = (switch_y + 5.4, switch_y + 5.8)
switch_cell = pcell("nmos", SWITCH)
switch_width = max(b.right for b in shapes_of(switch_cell, "Activ"))

# load array
# the low range resistors get wider gaps, so that their switches fit between the drops
ARRAY_Y = SWITCH_TOP[1] + 0.73
array = [("dummy", LOAD), ("r1", LOAD), ("rs2", LOCAL), ("rs2l", LOW_LOCAL), ("r2", LOAD), ("rf1", LOCAL),
         ("rf1l", LOW_LOCAL), ("r3", LOAD), ("dummy", LOAD)]
low_range = ("rs2l", "rf1l")
gaps = [SWITCH_GAP if left in low_range or right in low_range else RES_GAP
        for (left, _), (right, _) in zip(array, array[1:])]
array_width = sum(um(size["w"]) for _, size in array) + sum(gaps)
x = (taps[2] - STAGE_GAP / 2 - array_width) / 2
loads = []
for (name, size), gap in zip(array, gaps + [0]):
    place(top, pcell("rppd", {"w": size["w"], "l": size["l"], "b": 0}), x, ARRAY_Y)
    loads.append((name, x, um(size["w"]), um(size["l"])))
    x += um(size["w"]) + gap
array_at = {name: (x0, w, l) for name, x0, w, l in loads}

# dummies above the low range resistors fill their columns to the length of rs2 and rf1
fill_y = ARRAY_Y + um(LOW_LOCAL["l"]) + FILL_GAP
fill_length = um(LOCAL["l"]) - um(LOW_LOCAL["l"]) - FILL_GAP
filled = low_range if fill_length > 0 else ()
for name in filled:
    place(top, pcell("rppd", {"w": LOW_LOCAL["w"], "l": f"{fill_length:.2f}u", "b": 0}), array_at[name][0], fill_y)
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
drop_x = {name: array_at[name][0] + array_at[name][1] / 2 for name in ("r1", "rs2", "r2", "rf1", "r3")}

# low range resistors: top end to the drop beside it, bottom end to its switch
for name, beside in (("rs2l", "rs2"), ("rf1l", "rf1")):
    x0, w, l = array_at[name]
    cx, cy = head(x0, w, ARRAY_Y, l, 1)
    via(top, cx, cy, "Metal1", "Metal3")
    box(top, "Metal3", drop_x[beside], cy - 0.3, cx, cy + 0.3)


def switch(resistor, left_drop, right_drop):
    # gate strap below, resistor side up in metal1, track side down in metal2
    x = (left_drop + right_drop - switch_width) / 2
    place(top, switch_cell, x, switch_y)
    outer, inner, gates, active = parts(switch_cell, x, switch_y)
    ends, strap = gate_bar(top, gates, gates[0].bottom, down=True)
    for strip in outer:
        box(top, "Metal1", strip.left, active.top, strip.right, SWITCH_TOP[1])
    box(top, "Metal1", outer[0].left, SWITCH_TOP[0], outer[-1].right, SWITCH_TOP[1])
    x0, w, _ = array_at[resistor]
    box(top, "Metal1", x0 + 0.02, SWITCH_TOP[0], x0 + w - 0.02, ARRAY_Y - 0.13)
    source_vias(top, inner, [switch_y + 0.3], SWITCH_BAR[0])
    box(top, "Metal2", inner[0].center().x - 0.15, SWITCH_BAR[0], inner[-1].center().x + 0.15, SWITCH_BAR[1])
    return ends, inner


bar_y = sum(SWITCH_BAR) / 2

# s2 takes d1 from the r1 drop
s2_ends, s2_inner = switch("rs2l", drop_x["rs2"], drop_x["r2"])
box(top, "Metal2", drop_x["r1"] - 0.2, SWITCH_BAR[0], s2_inner[0].center().x, SWITCH_BAR[1])
via(top, drop_x["r1"], bar_y, "Metal2", "Metal3")

# s3 takes d2 straight down from the track
s3_ends, s3_inner = switch("rf1l", drop_x["rf1"], drop_x["r3"])
s3_x = (drop_x["rf1"] + drop_x["r3"]) / 2
via(top, s3_x, bar_y, "Metal2", "Metal3")
box(top, "Metal3", s3_x - 0.3, TRACKS["d2"] + TRACK / 2, s3_x + 0.3, bar_y)
via(top, s3_x, TRACKS["d2"] + TRACK / 2, "Metal2", "Metal3", columns=2)
ends_of["d2"].append(s3_x)

# lo runs under both switches to the riser left of the first stage
lo_riser_x = inverter_x[-1] - 0.5
box(top, "Metal1", lo_riser_x - 0.2, LO_LINE[0], s3_ends[1], LO_LINE[1])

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
box(top, "Metal2", well_left, VDD_LINE[0], straps[1] + 0.5, VDD_LINE[1])
for x in straps:
    box(top, "Metal2", x - 0.5, VDD_LINE[0], x + 0.5, VDD_RAIL[1])
for cx in [array_left + 1.0 + 2.0 * i for i in range(int((array_right - array_left) / 2.0))]:
    via(top, cx, sum(VDD_RAIL) / 2, "Metal1", "Metal2", columns=2, rows=3)
for name, x0, w, l in loads:
    if name not in ("rs2", "rf1") + low_range and rail_bottom > load_top:
        box(top, "Metal1", x0 + 0.02, load_top, x0 + w - 0.02, rail_bottom)
for name in filled:
    x0, w, _ = array_at[name]
    box(top, "Metal1", x0 + 0.02, fill_y - 0.43, x0 + w - 0.02, rail_bottom)

# load dummies to VDD
for name, x0, w, l in (loads[0], loads[-1]):
    cx, cy = head(x0, w, ARRAY_Y, l, 0)
    via(top, cx, cy, "Metal1", "Metal2", columns=3)
    box(top, "Metal2", x0 + 0.5, cy - 0.2, x0 + w - 0.5, VDD_RAIL[0] + 0.5)

# feedback column
column = [("dummy", RF2_SEGMENT), ("rf3", RF3), ("rf2d", RF2_SEGMENT), ("rf2c", RF2_SEGMENT),
          ("rf2b", RF2_SEGMENT), ("rf2a", RF2_SEGMENT), ("rla", RL_SEGMENT), ("rlb", RL_SEGMENT),
          ("dummy", RF2_SEGMENT)]
clamp = pcell("nmos", CLAMP)
clamp_x = inverter_x[-1] - 1.0 - max(b.right for b in shapes_of(clamp, "Activ"))
input_switch = pcell("nmos", INPUT_SWITCH)
input_switch_x = clamp_x - 1.0 - max(b.right for b in shapes_of(input_switch, "Activ"))
column_w = um(RF2_SEGMENT["w"])
column_pitch = column_w + RES_GAP
column_x = input_switch_x - 1.0 - len(column) * column_pitch + RES_GAP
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
rl_high = (COLUMN_Y + um(RL_SEGMENT["l"]) + 0.13, COLUMN_Y + um(RL_SEGMENT["l"]) + 0.43)
box(top, "Metal1", column_at["rla"][0] + column_w / 2, rl_high[0], column_at["rlb"][0] + column_w / 2, rl_high[1])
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

# input switch, rl_in on its outer strips and IN in the middle
input_switch_y = IN_LINE[1] + 1.0
place(top, input_switch, input_switch_x, input_switch_y)
rl_strips, in_strips, input_gates, _ = parts(input_switch, input_switch_x, input_switch_y)
input_ends, LO_STRAP = gate_bar(top, input_gates, input_gates[0].top, down=False)
RL_BAR = (IN_LINE[1] + 0.4, IN_LINE[1] + 0.7)
for strip in rl_strips:
    box(top, "Metal1", strip.left, RL_BAR[0], strip.right, input_switch_y)
rla = column_at["rla"]
box(top, "Metal1", rla[0] + 0.02, RL_BAR[0], rl_strips[-1].right, RL_BAR[1])
box(top, "Metal1", rla[0] + 0.02, RL_BAR[0], rla[0] + column_w - 0.02, low[1])
source_vias(top, in_strips, [input_switch_y + 0.3], sum(IN_LINE) / 2)
via(top, in_strips[0].center().x, sum(IN_LINE) / 2, "Metal1", "Metal2")

# range select inverters, GL to lo_b to lo
# each drain is the left strip and each gate contact sits right of its gate, so lo_b and lo leave to the left
select_y = IN_LINE[1] + 0.7
gate_y = select_y + 3.8
contacts, drains = [], []
for (n_size, p_size), x0 in zip(INVERTERS, inverter_x):
    n_cell, p_cell = pcell("nmos", n_size), pcell("pmos", p_size)
    place(top, n_cell, x0, select_y)
    place(top, p_cell, x0, bleed_y)
    n_strips = shapes_of(n_cell, "Metal1", x0, select_y)
    p_strips = shapes_of(p_cell, "Metal1", x0, bleed_y)
    n_top, p_top = select_y + um(n_size["w"]), bleed_y + um(p_size["w"])
    gx = shapes_of(n_cell, "GatPoly", x0, select_y)[0].center().x
    box(top, "GatPoly", gx - 0.065, n_top + 0.1, gx + 0.065, bleed_y - 0.1)
    box(top, "GatPoly", gx - 0.065, gate_y - 0.18, gx + 0.495, gate_y + 0.18)
    cx = gx + 0.255
    box(top, "Cont", cx - 0.08, gate_y - 0.08, cx + 0.08, gate_y + 0.08)
    box(top, "Metal1", cx - 0.13, gate_y - 0.13, cx + 0.13, gate_y + 0.13)
    box(top, "Metal1", n_strips[0].left, n_top - 0.1, n_strips[0].right, bleed_y + 0.1)
    source_vias(top, n_strips[1:], [select_y + 0.3], RAIL_TOP - 0.4)
    source_vias(top, p_strips[1:], [p_top - 0.3], VDD_LINE[0] + 0.4)
    contacts.append(cx)
    drains.append(n_strips[0])
box(top, "Metal1", contacts[1] - 0.13, gate_y - 0.13, drains[0].right, gate_y + 0.13)
via(top, contacts[0], gate_y, "Metal1", "Metal2")

# ambient sink, its drain straight down onto the input line
sink = pcell("nmos", SINK)
sink_x = (contacts[0] + n_active.left - max(b.right for b in shapes_of(sink, "Activ"))) / 2
sink_y = IN_LINE[1] + 0.4
place(top, sink, sink_x, sink_y)
sink_drains, sink_sources, sink_gates, _ = parts(sink, sink_x, sink_y)
box(top, "Metal1", sink_drains[0].left, IN_LINE[1] - 0.1, sink_drains[0].right, sink_y + 0.1)
source_vias(top, sink_sources, [sink_y + 0.3 + 0.48 * j for j in range(3)], RAIL_TOP - 0.4)
sink_ends, AMB_STRAP = gate_bar(top, sink_gates, sink_gates[0].top, down=False)
box(top, "Metal1", sink_ends[0], AMB_STRAP[0], sink_ends[1], AMB_STRAP[1])
amb_x, amb_y = sum(sink_ends) / 2, sum(AMB_STRAP) / 2
via(top, amb_x, amb_y, "Metal1", "Metal2")

# lo to the input switch, and up to the switch row
box(top, "Metal1", input_ends[0], LO_STRAP[0], drains[1].right, LO_STRAP[1])
lo_y = sum(LO_LINE) / 2
via(top, lo_riser_x, sum(LO_STRAP) / 2, "Metal1", "Metal3")
box(top, "Metal3", lo_riser_x - 0.3, sum(LO_STRAP) / 2, lo_riser_x + 0.3, lo_y)
via(top, lo_riser_x, lo_y, "Metal1", "Metal3")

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

# rlb straight down to the FB line
rlb_x = column_at["rlb"][0] + column_w / 2
via(top, rlb_x, sum(low) / 2, "Metal1", "Metal3")
box(top, "Metal3", rlb_x - 0.3, FB_LINE[0], rlb_x + 0.3, sum(low) / 2)

# ground rail and taps
block_left = fb_x - 1.5
block_right = max(straps[1], array_right) + 1.5
for metal in ("Metal1", "Metal2"):
    box(top, metal, block_left, VSS_RAIL[0], block_right, VSS_RAIL[1])
tap_length = round(block_right - block_left - 1.0, 2)
place(top, pcell("ptap1", {"w": f"{tap_length}u", "l": "1u"}), block_left + 0.5, VSS_RAIL[0] + 0.5)
for cx in [block_left + 1.5 + 2.0 * i for i in range(int((block_right - block_left - 2.0) / 2.0))]:
    via(top, cx, sum(VSS_RAIL) / 2, "Metal1", "Metal2", columns=2, rows=2)

# substrate tie for the switch row
# the ground rail is over 20 um from the switches (LU.b), so a tap beside s3 is fed up the right edge
switch_tap_x = drop_x["r3"] + 0.8
ground_x = block_right - 0.3
place(top, pcell("ptap1", {"w": "3u", "l": "1u"}), switch_tap_x, switch_y)
box(top, "Metal1", switch_tap_x + 0.08, switch_y + 0.08, ground_x + 0.2, switch_y + 0.92)
via(top, ground_x, switch_y + 0.5, "Metal1", "Metal2")
box(top, "Metal2", ground_x - 0.3, VSS_RAIL[1] - 0.5, ground_x + 0.3, switch_y + 0.7)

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
label("GL", "Metal2", contacts[0] - 0.2, gate_y - 0.2, contacts[0] + 0.2, gate_y + 0.2)
label("AMB", "Metal2", amb_x - 0.2, amb_y - 0.2, amb_x + 0.2, amb_y + 0.2)
label("FB", "Metal3", fb_x - 0.3, fb_top[1] - 2.0, fb_x + 0.3, fb_top[1] - 1.0)
label("VDD", "Metal1", array_left, VDD_RAIL[0] + 0.5, array_left + 1.0, VDD_RAIL[1] - 0.5)
label("VSS", "Metal1", block_left + 0.2, VSS_RAIL[0] + 0.1, block_left + 1.2, VSS_RAIL[1] - 0.1)

save()
