import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, gate_bar, label, pcell, place, shapes_of, source_vias, start, save, um, via  # noqa: E402

# device sizes
# pair, tail and load share a diffusion each, in units of two fingers around one drain strip
PAIR = {"w": "324u", "l": "0.5u", "ng": 36}
PAIR_UNITS = "DABBAABBAABBAABBAD"
SUPPLY = {"w": "400u", "l": "0.5u", "ng": 100}
TAIL_UNITS = 20
CASCODE = {"w": "200u", "l": "0.5u", "ng": 40}
BOTTOMS = {"w": "26u", "l": "0.2u", "ng": 8}
BOTTOM_UNITS = "ABBA"
SECOND = {"w": "36u", "l": "0.15u", "ng": 9}
FOLLOWER = {"w": "120u", "l": "1u", "ng": 12}
SINK = {"w": "60u", "l": "0.5u", "ng": 15}
RZ = {"w": "1u", "l": "4.5u"}
CC = {"w": "18u", "l": "18u"}
FEEDBACK_UNIT = {"w": "1u", "l": "31.1u"}
FEEDBACK_ORDER = ["dummy", "r8", "r7", "r7", "r8", "r8", "r7", "r7", "r8", "r8", "r7", "dummy"]
CAP_UNIT = {"w": "3.94u", "l": "3.94u"}
CF2_UNITS = 25
C7_UNITS = 19
CAP_ROWS = 6
CBP_UNIT = {"w": "80u", "l": "53.32u"}

# floorplan, um
RAIL = 2.0
ROW_LEFT, ROW_RIGHT = 0.0, 88.6
LOWER_TOP = -0.8
WELL_GAP = 2.0
RES_PITCH = 2.0
CAP_GAP = 1.6
GROUP_GAP = 4.0
CBP_GAP = 2.0
TRUNK = 0.5
BUS = 0.4
STRAP = 1.64

# metal4 trunks between the rows
TAIL_XS = (10.0, 22.0)
DIODE_X, FOOT1_X, FOOT2_X, STAGE1_X, STAGE2_X, VDD_X = 28.5, 31.5, 33.5, 36.5, 46.0, 56.0
GROUND_XS = (4.0, 14.0, 24.0)

layout, top = start("postamp")


def device(kind, size, x, y):
    cell = pcell(kind, size)
    place(top, cell, x, y)
    strips = shapes_of(cell, "Metal1", x, y)
    gates = shapes_of(cell, "GatPoly", x, y)
    active = max(shapes_of(cell, "Activ", x, y), key=lambda b: b.area())
    return strips, gates, active


def risers(strips, active):
    count = max(1, min(6, int((active.height() - 0.6) / 0.48) + 1))
    step = (active.height() - 0.6) / max(1, count - 1)
    rows = [active.bottom + 0.3 + step * j for j in range(count)]
    source_vias(top, strips, rows, rows[0])


def bus(strips, y, reach=()):
    # metal3 across the drains or sources of one net, reaching out to its trunks
    xs = [s.center().x for s in strips]
    for x in xs:
        box(top, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    left = min(min(xs) - 0.15, min(reach, default=math.inf) - TRUNK / 2)
    right = max(max(xs) + 0.15, max(reach, default=-math.inf) + TRUNK / 2)
    box(top, "Metal3", left, y - BUS / 2, right, y + BUS / 2)


def trunk(x, landings, ends=()):
    ys = list(landings) + list(ends)
    box(top, "Metal4", x - TRUNK / 2, min(ys) - 0.25, x + TRUNK / 2, max(ys) + 0.25)
    for y in landings:
        box(top, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def to_rail(strips, active, y):
    for strip in strips:
        box(top, "Metal1", strip.left, min(active.top, y), strip.right, max(active.bottom, y))


def lower(size, x, strap_from=None):
    # nmos under the ground rail, gate strap below
    finger = um(size["w"]) / size["ng"]
    strips, gates, active = device("nmos", size, x, LOWER_TOP - finger)
    ends, strap = gate_bar(top, gates, gates[0].bottom, down=True)
    box(top, "Metal1", ends[0] if strap_from is None else strap_from - 0.2, strap[0], ends[1], strap[1])
    if strap_from is not None:
        via(top, strap_from, sum(strap) / 2, "Metal1", "Metal4")
    return strips, ends, strap, active


def groups_of(units):
    # runs of neighbouring units of one kind
    runs = []
    for k, kind in enumerate(units):
        if runs and runs[-1][0] == kind:
            runs[-1][1].append(k)
        else:
            runs.append((kind, [k]))
    return runs


# ground rail between the nmos rows
for metal in ("Metal1", "Metal2"):
    box(top, metal, ROW_LEFT - 1.0, 0.0, ROW_RIGHT, RAIL)
place(top, pcell("ptap1", {"w": f"{ROW_RIGHT - ROW_LEFT - 1.0:.2f}u", "l": "1u"}), ROW_LEFT - 0.5, 0.5)

# mirror bottoms, interleaved
b_strips, _, b_strap, b_active = lower(BOTTOMS, 30.0, strap_from=DIODE_X)
to_rail(b_strips[0::2], b_active, 0.0)
drains = b_strips[1::2]
risers(drains, b_active)
FOOT1_LOW, FOOT2_LOW = LOWER_TOP - 1.2, LOWER_TOP - 3.0
bus([s for s, kind in zip(drains, BOTTOM_UNITS) if kind == "A"], FOOT1_LOW, [FOOT1_X])
bus([s for s, kind in zip(drains, BOTTOM_UNITS) if kind == "B"], FOOT2_LOW, [FOOT2_X])

# second stage
s_strips, _, s_strap, s_active = lower(SECOND, 38.0, strap_from=STAGE1_X)
to_rail(s_strips[0::2], s_active, 0.0)
risers(s_strips[1::2], s_active)
STAGE2_LOW = LOWER_TOP - 2.0
bus(s_strips[1::2], STAGE2_LOW, [STAGE2_X])

# follower and sink share the output bus
f_strips, _, f_strap, f_active = lower(FOLLOWER, 47.5, strap_from=STAGE2_X)
k_strips, k_ends, k_strap, k_active = lower(SINK, 66.5)
risers(f_strips, f_active)
to_rail(k_strips[0::2], k_active, 0.0)
risers(k_strips[1::2], k_active)
OUT_LOW, VDD_LOW = LOWER_TOP - 1.2, LOWER_TOP - 6.0
bus(f_strips[0::2] + k_strips[1::2], OUT_LOW)
bus(f_strips[1::2], VDD_LOW, [VDD_X])

# cascodes side by side above the rail
C_BOTTOM = RAIL + 1.4
c6_strips, c6_gates, c6_active = device("nmos", CASCODE, ROW_LEFT, C_BOTTOM)
c7_strips, c7_gates, c7_active = device("nmos", CASCODE, c6_active.right + 2.0, C_BOTTOM)
c6_ends, VB1_STRAP = gate_bar(top, c6_gates, c6_gates[0].bottom, down=True)
c7_ends, _ = gate_bar(top, c7_gates, c7_gates[0].bottom, down=True)
box(top, "Metal1", c6_ends[0], VB1_STRAP[0], c7_ends[1], VB1_STRAP[1])
risers(c6_strips + c7_strips, c6_active)
FOOT1_C, FOOT2_C, DIODE_C, STAGE1_C = (C_BOTTOM + 0.8 + 1.1 * j for j in range(4))
RZ_X = c7_active.right + 2.5
bus(c6_strips[0::2], FOOT1_C, [FOOT1_X])
bus(c7_strips[0::2], FOOT2_C, [FOOT2_X])
bus(c6_strips[1::2], DIODE_C, [DIODE_X])
bus(c7_strips[1::2], STAGE1_C, [STAGE1_X, RZ_X + 0.5])
trunk(FOOT1_X, [FOOT1_C, FOOT1_LOW])
trunk(FOOT2_X, [FOOT2_C, FOOT2_LOW])

# input pair, inp gates strapped below and inn gates above
B_BOTTOM = c6_active.top + 2.0
p_strips, p_gates, p_active = device("pmos", PAIR, 2.0, B_BOTTOM)
inp_ends, inn_ends = [], []
for kind, units in groups_of(PAIR_UNITS):
    gates = p_gates[2 * units[0]:2 * units[-1] + 2]
    ends, strap = gate_bar(top, gates, gates[0].bottom if kind == "A" else gates[0].top, down=kind == "A")
    if kind == "A":
        inp_ends += ends
        INP_STRAP = strap
    elif kind == "B":
        inn_ends += ends
        INN_STRAP = strap
    else:
        outer = p_strips[0] if units[0] == 0 else p_strips[-1]
        box(top, "Metal1", min(outer.left, ends[0]), strap[0], max(outer.right, ends[1]), strap[1])
box(top, "Metal1", min(inp_ends), INP_STRAP[0], max(inp_ends), INP_STRAP[1])
box(top, "Metal1", min(inn_ends), INN_STRAP[0], max(inn_ends), INN_STRAP[1])

# the pair's well tap reaches tail through the outer source strips, around the inn strap
tail_tap_y = INN_STRAP[1] + 0.45
place(top, pcell("ntap1", {"w": f"{p_active.width():.2f}u", "l": "1u"}), p_active.left, tail_tap_y)
for outer in (p_strips[0], p_strips[-1]):
    box(top, "Metal1", outer.left, p_active.top, outer.right, tail_tap_y + 0.5)
TAIL_WELL_TOP = tail_tap_y + 1.31
box(top, "NWell", p_active.left - 0.31, B_BOTTOM - 0.31, p_active.right + 0.31, TAIL_WELL_TOP)

risers(p_strips, p_active)
pair_drains = p_strips[1::2]
stage1_drains = [pair_drains[k] for k, kind in enumerate(PAIR_UNITS) if kind == "A"]
diode_drains = [pair_drains[k] for k, kind in enumerate(PAIR_UNITS) if kind == "B"]
dummy_drains = [pair_drains[k] for k, kind in enumerate(PAIR_UNITS) if kind == "D"]
TAIL_B, DIODE_B, STAGE1_B = B_BOTTOM + 1.5, B_BOTTOM + 4.5, B_BOTTOM + 7.5
bus(p_strips[0::2] + dummy_drains, TAIL_B, TAIL_XS)
bus(diode_drains, DIODE_B, [DIODE_X])
bus(stage1_drains, STAGE1_B, [STAGE1_X])
trunk(DIODE_X, [DIODE_B, DIODE_C], [sum(b_strap) / 2])
trunk(STAGE1_X, [STAGE1_B, STAGE1_C], [sum(s_strap) / 2])

# tail and load in the supply well
A_BOTTOM = TAIL_WELL_TOP + WELL_GAP + 0.41
a_strips, a_gates, a_active = device("pmos", SUPPLY, ROW_LEFT, A_BOTTOM)
a_ends, VB0_STRAP = gate_bar(top, a_gates, a_gates[0].bottom, down=True)
box(top, "Metal1", a_ends[0], VB0_STRAP[0], a_ends[1], VB0_STRAP[1])
supply_tap_y = a_active.top + 0.6
place(top, pcell("ntap1", {"w": f"{a_active.width():.2f}u", "l": "1u"}), a_active.left, supply_tap_y)
to_rail(a_strips[0::2], a_active, supply_tap_y + 0.5)
box(top, "NWell", a_active.left - 0.31, A_BOTTOM - 0.31, a_active.right + 0.31, supply_tap_y + 1.31)
a_drains = a_strips[1::2]
risers(a_drains, a_active)
SUPPLY_BUS = A_BOTTOM + 1.0
CC_TAP_X = a_active.right + 3.0
bus(a_drains[:TAIL_UNITS], SUPPLY_BUS, TAIL_XS)
bus(a_drains[TAIL_UNITS:], SUPPLY_BUS, [STAGE2_X, CC_TAP_X])
for x in TAIL_XS:
    trunk(x, [SUPPLY_BUS, TAIL_B])
trunk(STAGE2_X, [SUPPLY_BUS, STAGE2_LOW], [sum(f_strap) / 2])

# supply rail, the follower's drain
VDD_RAIL = (supply_tap_y + 0.5, supply_tap_y + 0.5 + RAIL)
for metal in ("Metal1", "Metal2"):
    box(top, metal, ROW_LEFT - 1.0, VDD_RAIL[0], ROW_RIGHT, VDD_RAIL[1])
for rail in (VDD_RAIL, (0.0, RAIL)):
    for cx in [ROW_LEFT + 2.0 * i for i in range(int((ROW_RIGHT - ROW_LEFT) / 2.0))]:
        via(top, cx, sum(rail) / 2, "Metal1", "Metal2", columns=2, rows=2)
via(top, VDD_X, sum(VDD_RAIL) / 2, "Metal2", "Metal4")
trunk(VDD_X, [VDD_LOW], [sum(VDD_RAIL) / 2])

# feedback resistors, r8 and r7 interleaved between dummies
# Each is five series units, so inn sits at the top of the array with the inn strap's height.
INN_Y = sum(INN_STRAP) / 2
unit_l = um(FEEDBACK_UNIT["l"])
high_head = INN_Y - 2.6
res_y = high_head - 0.28 - unit_l
low_head = res_y - 0.28
R_LEFT = -2.5 - len(FEEDBACK_ORDER) * RES_PITCH + 1.0
columns = []
for k, name in enumerate(FEEDBACK_ORDER):
    x0 = R_LEFT + k * RES_PITCH
    place(top, pcell("rppd", {"w": FEEDBACK_UNIT["w"], "l": FEEDBACK_UNIT["l"], "b": 0}), x0, res_y)
    columns.append(x0 + 0.5)


def join(left, right):
    # neighbouring low heads in metal1
    box(top, "Metal1", columns[left], low_head - 0.15, columns[right], low_head + 0.15)


def track(ks, y):
    # high heads up to a metal3 track
    for k in ks:
        via(top, columns[k], high_head, "Metal1", "Metal2")
        box(top, "Metal2", columns[k] - 0.15, high_head, columns[k] + 0.15, y + 0.2)
        box(top, "Via2", columns[k] - 0.095, y - 0.095, columns[k] + 0.095, y + 0.095)
    box(top, "Metal3", columns[min(ks)] - 0.25, y - BUS / 2, columns[max(ks)] + 0.25, y + BUS / 2)


for left in (2, 4, 6, 8):
    join(left, left + 1)
track([1, 4], high_head + 1.0)
track([5, 8], high_head + 1.0)
track([3, 6], high_head + 1.8)
track([7, 10], high_head + 1.8)
track([2, 9], INN_Y)

# unit capacitors, c7 left of cf2
cap = um(CAP_UNIT["w"])
pitch = cap + CAP_GAP
cap_top = INN_Y - 0.7
cap_bottom = cap_top - CAP_ROWS * pitch + CAP_GAP
low_row = cap_bottom + cap / 2
cf2_right = R_LEFT - 3.0
cf2_left = cf2_right - math.ceil(CF2_UNITS / CAP_ROWS) * pitch + CAP_GAP
c7_right = cf2_left - GROUP_GAP
c7_left = c7_right - math.ceil(C7_UNITS / CAP_ROWS) * pitch + CAP_GAP
unit = pcell("cmim", {"w": CAP_UNIT["w"], "l": CAP_UNIT["l"]})


def unit_array(count, right):
    # columns filled from the right, the last one from the bottom, top plates joined down each column
    columns_of = {}
    for k in range(count):
        column, row = divmod(k, CAP_ROWS)
        x, y = right - cap - column * pitch, cap_bottom + row * pitch
        place(top, unit, x, y)
        columns_of.setdefault(x, []).append(y)
    for x, ys in columns_of.items():
        box(top, "TopMetal1", x + cap / 2 - STRAP / 2, low_row, x + cap / 2 + STRAP / 2, max(ys) + cap / 2)


unit_array(CF2_UNITS, cf2_right)
unit_array(C7_UNITS, c7_right)

# cf2 bottom plate is inn, its top plates fb
# The bottom plate reaches left under the c7 top-plate strap, which lands on it with two top vias.
box(top, "Metal5", c7_right + 1.2, cap_bottom - 0.6, cf2_right + 0.6, cap_top + 1.2)
box(top, "TopMetal1", cf2_left + cap / 2, low_row - STRAP / 2, cf2_right + 2.14, low_row + STRAP / 2)
via(top, cf2_right + 0.3, INN_Y, "Metal3", "Metal5")
box(top, "Metal3", cf2_right + 0.1, INN_Y - BUS / 2, min(inn_ends) + 0.4, INN_Y + BUS / 2)
via(top, min(inn_ends) + 0.2, INN_Y, "Metal1", "Metal3")

# fb down to metal3 and the first r8 unit
fb_x = cf2_right + 1.51
box(top, "Metal5", fb_x - 0.31, low_row - 0.31, fb_x + 0.31, low_row + 0.31)
box(top, "TopVia1", fb_x - 0.21, low_row - 0.21, fb_x + 0.21, low_row + 0.21)
via(top, fb_x, low_row, "Metal3", "Metal5")
box(top, "Metal3", fb_x - 0.2, low_row - BUS / 2, columns[1] + 0.2, low_row + BUS / 2)
box(top, "Metal3", columns[1] - 0.2, low_head, columns[1] + 0.2, low_row + BUS / 2)
via(top, columns[1], low_head, "Metal1", "Metal3")

# c7 top plates are inn, its bottom plate bypass
box(top, "Metal5", c7_left - 0.6, cap_bottom - 2.6, c7_right + 0.6, cap_top + 0.6)
box(top, "TopMetal1", c7_left + cap / 2, low_row - STRAP / 2, c7_right + 2.33, low_row + STRAP / 2)
box(top, "TopMetal1", c7_right - 0.11, low_row - cap / 2 + 0.11, c7_right + 2.33, low_row + cap / 2 - 0.11)
for y in (low_row - 0.6, low_row + 0.6):
    box(top, "TopVia1", c7_right + 1.3, y - 0.21, c7_right + 1.72, y + 0.21)
for x in [c7_left + 0.5 + 0.84 * j for j in range(int((c7_right - c7_left - 0.58) / 0.84))]:
    box(top, "TopVia1", x, cap_bottom - 2.44, x + 0.42, cap_bottom - 2.02)

# cbp, bottom plates on one ground plate, top plates strapped
CBP_W, CBP_L = um(CBP_UNIT["w"]), um(CBP_UNIT["l"])
ground_plate = cap_bottom - 3.3
cbp_top = ground_plate - 0.6
cbp_left = (c7_left - 0.6 + 101.0) / 2 - CBP_W - CBP_GAP / 2
cbp_bottom = cbp_top - 3 * CBP_L - 2 * CBP_GAP
cbp = pcell("cmim", {"w": CBP_UNIT["w"], "l": CBP_UNIT["l"]})
for column in range(2):
    for row in range(3):
        place(top, cbp, cbp_left + column * (CBP_W + CBP_GAP), cbp_top - CBP_L - row * (CBP_L + CBP_GAP))
box(top, "Metal5", cbp_left - 0.6, cbp_bottom - 0.6, cbp_left + 2 * CBP_W + CBP_GAP + 0.6, ground_plate)
for column in range(2):
    cx = cbp_left + column * (CBP_W + CBP_GAP) + CBP_W / 2
    box(top, "TopMetal1", cx - 5.0, cbp_bottom + CBP_L / 2, cx + 5.0, cbp_top - 0.11)
box(top, "TopMetal1", cbp_left + CBP_W / 2, cbp_top - 10.0, cbp_left + CBP_W * 1.5 + CBP_GAP, cbp_top - 0.11)

# bypass: c7 and r7's far end down to the cbp top plates
box(top, "TopMetal1", c7_left, cbp_top - 1.0, c7_right, cap_bottom - 1.6)
via(top, columns[10], low_head, "Metal1", "TopMetal1")
box(top, "TopMetal1", columns[10] - 0.82, cbp_top - 1.0, columns[10] + 0.82, low_head)

# resistor dummies to the ground plate
for k in (0, len(FEEDBACK_ORDER) - 1):
    x = columns[k]
    via(top, x, high_head, "Metal1", "Metal2")
    via(top, x, low_head, "Metal1", "Metal2")
    box(top, "Metal2", x - 0.15, low_head, x + 0.15, high_head)
    box(top, "Metal1", x - 0.3, ground_plate - 0.4, x + 0.3, low_head)
    via(top, x, ground_plate - 0.4, "Metal1", "Metal5")

# ground rail to the ground plate
for x in GROUND_XS:
    via(top, x, RAIL / 2, "Metal2", "Metal4")
    via(top, x, ground_plate - 0.4, "Metal4", "Metal5")
    box(top, "Metal4", x - 1.0, ground_plate - 0.6, x + 1.0, RAIL / 2 + 0.2)

# miller capacitor and zero resistor
rz_y = STAGE1_C - 0.28 - um(RZ["l"])
place(top, pcell("rppd", {"w": RZ["w"], "l": RZ["l"], "b": 0}), RZ_X, rz_y)
zero_y = rz_y - 0.28
via(top, RZ_X + 0.5, STAGE1_C, "Metal1", "Metal3")
via(top, RZ_X + 0.5, zero_y, "Metal1", "Metal3")
cc = um(CC["w"])
cc_x, cc_y = RZ_X + 7.5, zero_y + 0.6
place(top, pcell("cmim", {"w": CC["w"], "l": CC["l"]}), cc_x, cc_y)
box(top, "Metal5", cc_x - 2.0, zero_y - 0.3, cc_x + cc + 0.6, cc_y + cc + 0.6)
via(top, cc_x - 1.4, zero_y, "Metal3", "Metal5")
box(top, "Metal3", RZ_X + 0.5, zero_y - BUS / 2, cc_x - 1.4, zero_y + BUS / 2)
via(top, CC_TAP_X, SUPPLY_BUS, "Metal3", "TopMetal1")
box(top, "TopMetal1", CC_TAP_X - 0.82, cc_y + cc - 1.0, CC_TAP_X + 0.82, SUPPLY_BUS)

# ports
label("INP", "Metal1", min(inp_ends), INP_STRAP[0], min(inp_ends) + 0.5, INP_STRAP[1])
label("OUT", "Metal3", k_active.right - 1.0, OUT_LOW - BUS / 2, k_active.right - 0.5, OUT_LOW + BUS / 2)
label("FB", "Metal3", fb_x + 0.5, low_row - BUS / 2, fb_x + 1.5, low_row + BUS / 2)
label("VB0", "Metal1", a_ends[0], VB0_STRAP[0], a_ends[0] + 0.5, VB0_STRAP[1])
label("VB1", "Metal1", c6_ends[0], VB1_STRAP[0], c6_ends[0] + 0.5, VB1_STRAP[1])
label("VB2", "Metal1", k_ends[0], k_strap[0], k_ends[0] + 0.5, k_strap[1])
label("VDD", "Metal1", ROW_LEFT - 0.5, VDD_RAIL[0] + 0.5, ROW_LEFT + 0.5, VDD_RAIL[1] - 0.5)
label("VSS", "Metal1", ROW_LEFT - 0.5, 0.5, ROW_LEFT + 0.5, RAIL - 0.5)

save()
