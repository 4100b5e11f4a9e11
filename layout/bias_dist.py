import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import box, gate_bar, label, parts, pcell, place, shapes_of, source_vias, start, save, um, via  # noqa: E402

# device sizes
COPY = {"w": "2u", "l": "1u", "ng": 1}
SINK = {"w": "4u", "l": "0.5u", "ng": 1}
CASCODE = {"w": "40u", "l": "0.5u", "ng": 8}
FOOT = {"w": "128.7u", "l": "0.2u", "ng": 9}
UNITS = {"w": "48u", "l": "0.5u", "ng": 12}
BLEED = {"w": "4u", "l": "2u", "ng": 1}
HOLD = {"w": "20u", "l": "20u"}
AMBIENT_COPY = {"w": "0.5u", "l": "4u", "ng": 1}
AMBIENT_UNIT = {"w": "1u", "l": "4u", "ng": 1}

# floorplan, um
GAP = 1.0
RAIL = (0.0, 2.0)
N_Y = 3.0
P_Y = 10.0
CAP_X, CAP_Y = 0.6, 0.6
ROW_X = 23.0

layout, top = start("bias_dist")


def centre(strip):
    return strip.center().x


def nmos_at(size, x, y=N_Y):
    cell = pcell("nmos", size)
    place(top, cell, x, y)
    return parts(cell, x, y), x + max(b.right for b in shapes_of(cell, "Activ"))


# nmos row: the VB5 copy, the copies of IB round their diode, the VB2 diode, the VB1 cascode copy and its foot stack
# The stack is one nine-finger device whose strips are never joined, so its
# fingers are the nine series devices xm7a to xm7i.
# xm10 sits with its top level with the copies, so that one gate strap serves all four.
xm10, x = nmos_at(AMBIENT_COPY, ROW_X, N_Y + um(COPY["w"]) - um(AMBIENT_COPY["w"]))
copies_x = x + GAP
xm8, x = nmos_at(COPY, copies_x + 0.5)
xm1, x = nmos_at(COPY, x + GAP)
xm2, x = nmos_at(COPY, x + GAP)
xm5, x = nmos_at(SINK, x + GAP)
xm7, x = nmos_at(CASCODE, x + GAP)
foot, block_right = nmos_at(FOOT, x + GAP)
block_right += 1.0

# IB strap over the copies
bars = [gate_bar(top, device[2], device[2][0].top, down=False) for device in (xm10, xm8, xm1, xm2)]
IB_STRAP = bars[0][1]
box(top, "Metal1", bars[0][0][0], IB_STRAP[0], bars[-1][0][1], IB_STRAP[1])
box(top, "Metal1", xm1[1][0].left, xm1[3].top, xm1[1][0].right, IB_STRAP[0])
for device in (xm10, xm8, xm1, xm2, xm5):
    strip = device[0][0]
    box(top, "Metal1", strip.left, RAIL[1] - 0.1, strip.right, device[3].bottom)
copy_via_y = N_Y + 1.6
for device in (xm8, xm2):
    source_vias(top, device[1], [copy_via_y], copy_via_y)

# VB2 diode
ends, VB2_STRAP = gate_bar(top, xm5[2], xm5[2][0].top, down=False)
box(top, "Metal1", ends[0], VB2_STRAP[0], xm5[1][0].right, VB2_STRAP[1])
# the drain tie starts under the via, whose pad would otherwise leave a notch
box(top, "Metal1", sum(ends) / 2, xm5[3].top, xm5[1][0].right, VB2_STRAP[0])

# VB1: cascode copy on its foot stack, one gate strap under both
cascode_ends, VB1_STRAP = gate_bar(top, xm7[2], xm7[2][0].bottom, down=True)
foot_ends, _ = gate_bar(top, foot[2], foot[2][0].bottom, down=True)
box(top, "Metal1", cascode_ends[0], VB1_STRAP[0], foot_ends[1], VB1_STRAP[1])
for strip in xm7[1]:
    box(top, "Metal1", strip.left, VB1_STRAP[1] - 0.1, strip.right, N_Y)
FOOT1 = (xm7[3].top + 0.3, xm7[3].top + 0.7)
for strip in xm7[0]:
    box(top, "Metal1", strip.left, xm7[3].top, strip.right, FOOT1[1])
box(top, "Metal1", xm7[0][0].left, FOOT1[0], foot[0][0].right, FOOT1[1])

# the stack's last strip to ground
ground_x = centre(foot[1][-1])
source_vias(top, foot[1][-1:], [N_Y + 0.3], sum(RAIL) / 2)
via(top, ground_x, sum(RAIL) / 2, "Metal1", "Metal2")

# pmos row: xm11 over its copy, xm9, then xm3, xm4 and xm6 as one twelve-finger device
ambient_unit = pcell("pmos", AMBIENT_UNIT)
place(top, ambient_unit, ROW_X, P_Y)
xm11 = parts(ambient_unit, ROW_X, P_Y)
bleed = pcell("pmos", BLEED)
place(top, bleed, copies_x, P_Y)
xm9 = parts(bleed, copies_x, P_Y)
units = pcell("pmos", UNITS)
units_x = copies_x + max(b.right for b in shapes_of(bleed, "Activ")) + GAP
place(top, units, units_x, P_Y)
u_sources, u_drains, u_gates, u_active = parts(units, units_x, P_Y)
xm3, xm4, xm6 = u_drains[0:2], u_drains[2:4], u_drains[4:6]

# VB0 strap, xm3 as its diode, xm2 up to it
u_ends, VB0_STRAP = gate_bar(top, u_gates, u_gates[0].bottom, down=True)
box(top, "Metal1", u_ends[0], VB0_STRAP[0], u_ends[1], VB0_STRAP[1])
for strip in xm3:
    box(top, "Metal1", strip.left, VB0_STRAP[1] - 0.1, strip.right, P_Y)
vb0_y = sum(VB0_STRAP) / 2
box(top, "Metal2", centre(xm2[1][0]) - 0.15, copy_via_y, centre(xm2[1][0]) + 0.15, vb0_y)
via(top, centre(xm2[1][0]), vb0_y, "Metal1", "Metal2")

# VB3 strap, xm9 as its diode, xm8 up to it
cap_right = CAP_X + um(HOLD["w"])
vb3_via_x = cap_right + 1.2
_, VB3_STRAP = gate_bar(top, xm9[2], xm9[2][0].bottom, down=True)
box(top, "Metal1", vb3_via_x - 0.2, VB3_STRAP[0], xm9[1][0].right, VB3_STRAP[1])
box(top, "Metal1", xm9[1][0].left, VB3_STRAP[1] - 0.1, xm9[1][0].right, P_Y)
vb3_y = sum(VB3_STRAP) / 2
box(top, "Metal2", centre(xm8[1][0]) - 0.15, copy_via_y, centre(xm8[1][0]) + 0.15, vb3_y)
via(top, centre(xm8[1][0]), vb3_y, "Metal1", "Metal2")

# VB5 diode, its strap above xm11 because VB3 passes below, and xm10 up to it
ambient_ends, VB5_STRAP = gate_bar(top, xm11[2], xm11[2][0].top, down=False)
vb5_drain = xm11[1][0]
box(top, "Metal1", ambient_ends[0], VB5_STRAP[0], vb5_drain.right, VB5_STRAP[1])
box(top, "Metal1", vb5_drain.left, xm11[3].top - 0.1, vb5_drain.right, VB5_STRAP[1])
vb5_x, vb5_y = centre(vb5_drain), P_Y + 0.5
source_vias(top, xm10[1], [xm10[3].center().y], vb5_y)
source_vias(top, [vb5_drain], [vb5_y], vb5_y)
assert abs(centre(xm10[1][0]) - vb5_x) < 1e-6, "xm10 and xm11 drains are not in line"

# drain buses of xm4 and xm6 inside the row
BUS_Y = P_Y + 0.5
vb2_x = sum(ends) / 2
vb1_x = min((centre(strip) for strip in xm7[1]), key=lambda x: abs(x - (centre(xm6[0]) + centre(xm6[1])) / 2))
for strips, reach in ((xm4, vb2_x), (xm6, vb1_x)):
    source_vias(top, strips, [BUS_Y], BUS_Y)
    xs = [centre(strip) for strip in strips] + [reach]
    box(top, "Metal2", min(xs) - 0.25, BUS_Y - 0.25, max(xs) + 0.25, BUS_Y + 0.25)

# VB2 down to its diode, VB1 down to the cascode strap
vb2_y = sum(VB2_STRAP) / 2
box(top, "Metal2", vb2_x - 0.15, vb2_y, vb2_x + 0.15, BUS_Y)
via(top, vb2_x, vb2_y, "Metal1", "Metal2")
vb1_y = sum(VB1_STRAP) / 2
via(top, vb1_x, BUS_Y, "Metal2", "Metal3")
box(top, "Metal3", vb1_x - 0.3, vb1_y, vb1_x + 0.3, BUS_Y)
via(top, vb1_x, vb1_y, "Metal1", "Metal3")

# supply rail and well tie
row_left, row_right = ROW_X - 0.31, u_active.right + 0.31
row_top = P_Y + 4.0
VDD_RAIL = (row_top + 0.6, row_top + 2.4)
box(top, "NWell", row_left, P_Y - 0.31, row_right, row_top + 2.24)
place(top, pcell("ntap1", {"w": f"{round(row_right - row_left - 0.48, 2)}u", "l": "1u"}), row_left + 0.24, row_top + 1.0)
vdd_via_x = cap_right + 1.3
box(top, "Metal1", vdd_via_x - 0.2, VDD_RAIL[0], row_right, VDD_RAIL[1])
for strip in xm9[0] + u_sources:
    box(top, "Metal1", strip.left, row_top, strip.right, VDD_RAIL[0] + 0.1)
for strip in xm11[0]:
    box(top, "Metal1", strip.left, xm11[3].top - 0.1, strip.right, VDD_RAIL[0] + 0.1)

# hold capacitor: top plate to VB3, bottom plate to VDD
place(top, pcell("cmim", {"w": HOLD["w"], "l": HOLD["l"]}), CAP_X, CAP_Y)
via(top, vb3_via_x, vb3_y, "Metal1", "TopMetal1")
box(top, "TopMetal1", cap_right - 1.5, vb3_y - 0.82, vb3_via_x, vb3_y + 0.82)
vdd_y = sum(VDD_RAIL) / 2
via(top, vdd_via_x, vdd_y, "Metal1", "Metal5")
box(top, "Metal5", cap_right - 0.5, vdd_y - 0.4, vdd_via_x, vdd_y + 0.4)

# ground rail and taps
rail_left = ROW_X - 0.5
box(top, "Metal1", rail_left, RAIL[0], block_right, RAIL[1])
place(top, pcell("ptap1", {"w": f"{round(block_right - rail_left - 1.0, 2)}u", "l": "1u"}), rail_left + 0.5, RAIL[0] + 0.5)

# ports
label("IB", "Metal1", bars[2][0][0], IB_STRAP[0], bars[2][0][1], IB_STRAP[1])
label("VB0", "Metal1", u_ends[1] - 1.0, VB0_STRAP[0], u_ends[1], VB0_STRAP[1])
label("VB1", "Metal1", foot_ends[1] - 1.0, VB1_STRAP[0], foot_ends[1], VB1_STRAP[1])
label("VB2", "Metal1", ends[0], VB2_STRAP[0], ends[1], VB2_STRAP[1])
label("VB3", "Metal1", vb3_via_x + 0.3, VB3_STRAP[0], vb3_via_x + 1.0, VB3_STRAP[1])
label("VB5", "Metal1", ambient_ends[0], VB5_STRAP[0], ambient_ends[1], VB5_STRAP[1])
label("VDD", "Metal1", row_right - 1.5, VDD_RAIL[0] + 0.3, row_right - 0.5, VDD_RAIL[1] - 0.3)
label("VSS", "Metal1", block_right - 1.5, RAIL[0] + 0.3, block_right - 0.5, RAIL[1] - 0.3)

save()
