"""Drawing helpers shared by the block scripts: kit PCells, boxes, via stacks, pins."""
import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0),
    "TopVia1": (125, 0), "TopMetal1": (126, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

layout = top = layer = None


def start(name):
    # one layout and top cell a script
    global layout, top, layer
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    layer = {key: layout.layer(*spec) for key, spec in LAYERS.items()}
    return layout, top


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


def save():
    gds = os.path.join(ROOT, "build", "gds", top.name + ".gds")
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    size = top.dbbox()
    print(f"wrote {gds}: {size.width():.2f} x {size.height():.2f} um")


def place_turned(parent, cell, x, y, quarter=1):
    # quarter turns anticlockwise about the cell origin, then moved to x, y
    trans = pya.DTrans(quarter, False, x, y)
    parent.insert(pya.DCellInstArray(cell.cell_index(), trans))
    return trans


def shapes_turned(cell, name, trans):
    found = {}
    it = cell.begin_shapes_rec(layer[name])
    while not it.at_end():
        shape = it.shape().dbbox().transformed(it.dtrans()).transformed(trans)
        found[(shape.left, shape.bottom, shape.right, shape.top)] = shape
        it.next()
    return sorted(found.values(), key=lambda b: (b.left, b.bottom))
