import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import (box, gate_bar, label, parts, pcell, place, place_turned, shapes_of, shapes_turned,  # noqa: E402
                  source_vias, start, save, um, via)

# device sizes
CORE_UNIT = {"w": "5u", "l": "2u", "ng": 1}
CORE_HALF = {"w": "20u", "l": "2u", "ng": 4}
MIRROR = {"w": "216u", "l": "6u", "ng": 12}
PULL_UP = {"w": "0.15u", "l": "40u", "ng": 1}
KICK_SINK = {"w": "1u", "l": "2u", "ng": 1}
KICK_SWITCH = {"w": "1u", "l": "0.5u", "ng": 1}
SOURCE_UNIT = {"w": "1u", "l": "18.25u", "b": 0}

# floorplan, um
GAP = 1.0
RAIL = (0.0, 2.0)
CORE_Y = 3.0
CASCODE_Y = 9.6
MIRROR_Y = 16.2
RES_X = 34.5
RES_Y = 2.6
RES_PITCH = 2.0
STARTUP_X = 55.0
STARTUP_Y = 5.0
LEFT = -2.5
VSS_RISER = -1.5

layout, top = start("bias_ref")


def row(y, names):
    # one row of pcells, left to right
    placed, x = {}, 0.0
    for name, size in names:
        cell = pcell("nmos", size)
        place(top, cell, x, y)
        placed[name] = parts(cell, x, y)
        x += max(b.right for b in shapes_of(cell, "Activ")) + GAP
    return placed, x - GAP


def centre(strip):
    return strip.center().x


# core pair, xm1 between the halves of xm2
core, row_right = row(CORE_Y, [("dummy_left", CORE_UNIT), ("xm2a", CORE_HALF), ("xm1", CORE_UNIT),
                               ("xm2b", CORE_HALF), ("dummy_right", CORE_UNIT)])
cascode, _ = row(CASCODE_Y, [("dummy_left", CORE_UNIT), ("xm2ca", CORE_HALF), ("xm1c", CORE_UNIT),
                             ("xm2cb", CORE_HALF), ("dummy_right", CORE_UNIT)])
core_top = CORE_Y + 5.0
cascode_top = CASCODE_Y + 5.0

# ngate strap over the core row
bars = [gate_bar(top, core[name][2], core[name][2][0].top, down=False) for name in ("xm2a", "xm1", "xm2b")]
NGATE = bars[0][1]
ngate_x = row_right + 0.8
box(top, "Metal1", bars[0][0][0], NGATE[0], ngate_x + 0.2, NGATE[1])
ngate_y = sum(NGATE) / 2
sources, drains, _, _ = core["xm1"]
box(top, "Metal1", sources[0].left, RAIL[1] - 0.1, sources[0].right, CORE_Y)
box(top, "Metal1", drains[0].left, core_top, drains[0].right, NGATE[0])

# rsrc and inner buses inside the core row
RSRC_Y = CORE_Y + 0.4
INNER_Y = core_top - 0.4
for name in ("xm2a", "xm2b"):
    sources, drains, _, _ = core[name]
    source_vias(top, sources, [RSRC_Y], RSRC_Y)
    source_vias(top, drains, [INNER_Y], INNER_Y)
box(top, "Metal2", centre(core["xm2a"][0][0]) - 0.25, INNER_Y - 0.25, centre(core["xm2b"][0][-1]) + 0.25, INNER_Y + 0.25)

# cascode strap under the cascode row
bars = [gate_bar(top, cascode[name][2], cascode[name][2][0].bottom, down=True) for name in ("xm2ca", "xm1c", "xm2cb")]
CASC = bars[0][1]
box(top, "Metal1", bars[0][0][0], CASC[0], bars[2][0][1], CASC[1])
casc_y = sum(CASC) / 2
sources, drains, _, _ = cascode["xm1c"]
box(top, "Metal1", drains[0].left, CASC[1] - 0.1, drains[0].right, CASCODE_Y)
source_vias(top, sources, [CASCODE_Y + 0.4], ngate_y)
via(top, centre(sources[0]), ngate_y, "Metal1", "Metal2")
for name in ("xm2ca", "xm2cb"):
    sources, drains, _, _ = cascode[name]
    source_vias(top, sources, [CASCODE_Y + 0.4], INNER_Y)

# dummies to ground, the cascode row's through the core row's
for name in ("dummy_left", "dummy_right"):
    for placed, y in ((core, CORE_Y), (cascode, CASCODE_Y)):
        sources, drains, gates, _ = placed[name]
        strips = sources + drains
        gate_bar(top, gates, gates[0].bottom, down=True)
        box(top, "Metal1", strips[0].left, y - 0.58, strips[-1].right, y - 0.20)
        for strip in strips:
            box(top, "Metal1", strip.left, y - 0.3, strip.right, y)
    strips = cascode[name][0] + cascode[name][1]
    source_vias(top, strips, [CASCODE_Y + 0.4], INNER_Y)
    strips = core[name][0] + core[name][1]
    source_vias(top, strips, [INNER_Y], INNER_Y)
    for strip in strips:
        box(top, "Metal1", strip.left, RAIL[1] - 0.1, strip.right, CORE_Y)

# mirror row: xm3, xm4, then the four drains of xm5
mirror = pcell("pmos", MIRROR)
place(top, mirror, 0, MIRROR_Y)
p_sources, p_drains, p_gates, p_active = parts(mirror, 0, MIRROR_Y)
p_ends, PGATE = gate_bar(top, p_gates, p_gates[0].bottom, down=True)
box(top, "Metal1", p_ends[0], PGATE[0], p_ends[1], PGATE[1])
xm3, xm4, xm5 = p_drains[0], p_drains[1], p_drains[2:]
box(top, "Metal1", xm3.left, PGATE[1] - 0.1, xm3.right, MIRROR_Y)
for strip in cascode["xm2ca"][1] + cascode["xm2cb"][1]:
    box(top, "Metal1", strip.left, cascode_top, strip.right, PGATE[0] + 0.1)

# IB bus across the drains of xm5
IB_Y = MIRROR_Y + 9.0
source_vias(top, xm5, [IB_Y], IB_Y)
box(top, "Metal2", centre(xm5[0]) - 0.25, IB_Y - 0.25, centre(xm5[-1]) + 0.25, IB_Y + 0.25)

# cascode up to xm4
cascode_x = centre(cascode["xm1c"][1][0])
via(top, cascode_x, casc_y, "Metal1", "Metal3")
box(top, "Metal3", cascode_x - 0.3, casc_y, cascode_x + 0.3, IB_Y + 0.3)
box(top, "Metal3", cascode_x - 0.3, IB_Y - 0.3, centre(xm4) + 0.3, IB_Y + 0.3)
via(top, centre(xm4), IB_Y, "Metal1", "Metal3")

# supply rail and well tie
mirror_top = MIRROR_Y + 18.0
VDD_RAIL = (mirror_top + 0.6, mirror_top + 2.4)
pull_up = pcell("pmos", PULL_UP)
pull_up_width = max(b.right for b in shapes_of(pull_up, "Activ"))
block_right = p_active.right + 3.0
pull_up_x = block_right - 1.2 - pull_up_width
pull_up_y = VDD_RAIL[1] + 0.6
box(top, "NWell", -0.31, MIRROR_Y - 0.31, pull_up_x + pull_up_width + 0.31, pull_up_y + 0.61)
tap_right = pull_up_x + pull_up_width
place(top, pcell("ntap1", {"w": f"{round(tap_right, 2)}u", "l": "1u"}), 0, mirror_top + 1.0)
box(top, "Metal1", 0, VDD_RAIL[0], tap_right, VDD_RAIL[1])
for strip in p_sources:
    box(top, "Metal1", strip.left, mirror_top, strip.right, VDD_RAIL[0] + 0.1)

# pull-up: source to the rail, gate to ground down the left edge, drain down the right edge
place(top, pull_up, pull_up_x, pull_up_y)
u_strips = shapes_of(pull_up, "Metal1", pull_up_x, pull_up_y)
u_gates = shapes_of(pull_up, "GatPoly", pull_up_x, pull_up_y)
u_ends, u_strap = gate_bar(top, u_gates[:1], u_gates[0].top, down=False)
box(top, "Metal1", u_ends[0], u_strap[0], u_ends[1], u_strap[1])
strap_y = sum(u_strap) / 2
gate_x = sum(u_ends) / 2
box(top, "Metal1", u_strips[0].left, VDD_RAIL[1] - 0.1, u_strips[0].right, u_strips[0].top)
via(top, gate_x, strap_y, "Metal1", "Metal2")
box(top, "Metal2", VSS_RISER - 0.2, strap_y - 0.2, gate_x, strap_y + 0.2)
via(top, VSS_RISER, strap_y, "Metal2", "Metal3")
box(top, "Metal3", VSS_RISER - 0.3, sum(RAIL) / 2, VSS_RISER + 0.3, strap_y)
via(top, VSS_RISER, sum(RAIL) / 2, "Metal1", "Metal3", rows=2)
kick_x, kick_top = centre(u_strips[-1]), u_strips[-1].center().y
via(top, kick_x, kick_top, "Metal1", "Metal3")

# source resistor: four units in series between two dummies, turned to lie along x
# Every unit brings two heads of the kit model's 35 ohm at w = 1 um, so the four
# units read about 210 ohm (1.1%) above the single 73 um bar of the schematic.
unit = pcell("rppd", SOURCE_UNIT)
length = um(SOURCE_UNIT["l"])
heads = []
for k in range(6):
    trans = place_turned(top, unit, RES_X + length, RES_Y + k * RES_PITCH)
    left, right = shapes_turned(unit, "Metal1", trans)
    heads.append((left, right))
SPINES = ((RES_X - 1.4, RES_X - 0.9), (RES_X + length + 0.75, RES_X + length + 1.25))
for x1, x2 in SPINES:
    box(top, "Metal1", x1, RAIL[1] - 0.1, x2, heads[-1][0].top)
for k in (0, 4, 5):
    box(top, "Metal1", SPINES[0][0], heads[k][0].bottom, heads[k][0].right, heads[k][0].top)
for k in (0, 5):
    box(top, "Metal1", heads[k][1].left, heads[k][1].bottom, SPINES[1][1], heads[k][1].top)
for k, side in ((1, 1), (2, 0), (3, 1)):
    box(top, "Metal1", heads[k][side].left, heads[k][side].bottom, heads[k + 1][side].right, heads[k + 1][side].top)

# start-up: xm8 then xm7
kick_switch, kick_sink = pcell("nmos", KICK_SWITCH), pcell("nmos", KICK_SINK)
sink_x = STARTUP_X + max(b.right for b in shapes_of(kick_switch, "Activ")) + GAP
place(top, kick_switch, STARTUP_X, STARTUP_Y)
place(top, kick_sink, sink_x, STARTUP_Y)
s_sources, s_drains, s_gates, _ = parts(kick_switch, STARTUP_X, STARTUP_Y)
k_kick, k_ground, k_gates, _ = parts(kick_sink, sink_x, STARTUP_Y)
s_ends, KICK = gate_bar(top, s_gates, s_gates[0].bottom, down=True)
box(top, "Metal1", s_ends[0], KICK[0], k_kick[0].right, KICK[1])
box(top, "Metal1", k_kick[0].left, KICK[1] - 0.1, k_kick[0].right, STARTUP_Y)
box(top, "Metal1", s_drains[0].left, STARTUP_Y + 1.0, s_drains[0].right, PGATE[0] + 0.1)
box(top, "Metal1", k_ground[0].left, RAIL[1] - 0.1, k_ground[0].right, STARTUP_Y)
k_ends, k_strap = gate_bar(top, k_gates, k_gates[0].top, down=False)
box(top, "Metal1", k_ends[0], k_strap[0], k_ends[1], k_strap[1])

# kick from the pull-up
kick_y = sum(KICK) / 2
kick_via_x = k_kick[0].left - 0.5
via(top, kick_via_x, kick_y, "Metal1", "Metal3")
box(top, "Metal3", kick_via_x, kick_y - 0.3, kick_x + 0.3, kick_y + 0.3)
box(top, "Metal3", kick_x - 0.3, kick_y - 0.3, kick_x + 0.3, kick_top)

# ngate across the resistor to xm7
via(top, ngate_x, ngate_y, "Metal1", "Metal3")
sink_gate_x, sink_gate_y = sum(k_ends) / 2, sum(k_strap) / 2
box(top, "Metal3", ngate_x - 0.3, ngate_y - 0.3, sink_gate_x + 0.3, ngate_y + 0.3)
box(top, "Metal3", sink_gate_x - 0.3, sink_gate_y, sink_gate_x + 0.3, ngate_y)
via(top, sink_gate_x, sink_gate_y, "Metal1", "Metal3")

# rsrc from the core row to the resistor and xm8
source_vias(top, s_sources, [STARTUP_Y + 0.3], RSRC_Y)
box(top, "Metal2", centre(core["xm2a"][0][0]) - 0.25, RSRC_Y - 0.25, centre(s_sources[0]) + 0.15, RSRC_Y + 0.25)
rsrc_head = heads[1][0]
rsrc_x = rsrc_head.center().x
box(top, "Metal2", rsrc_x - 0.15, RSRC_Y, rsrc_x + 0.15, rsrc_head.center().y)
via(top, rsrc_x, rsrc_head.center().y, "Metal1", "Metal2")

# ground rail and taps
box(top, "Metal1", LEFT, RAIL[0], block_right, RAIL[1])
place(top, pcell("ptap1", {"w": f"{round(block_right - LEFT - 1.0, 2)}u", "l": "1u"}), LEFT + 0.5, RAIL[0] + 0.5)

# ports
label("IB", "Metal2", centre(xm5[-1]) - 0.5, IB_Y - 0.25, centre(xm5[-1]), IB_Y + 0.25)
label("VDD", "Metal1", 0.5, VDD_RAIL[0] + 0.3, 1.5, VDD_RAIL[1] - 0.3)
label("VSS", "Metal1", LEFT + 0.2, RAIL[0] + 0.3, LEFT + 1.2, RAIL[1] - 0.3)

save()
