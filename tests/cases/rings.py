import sys

import klayout.db as kdb

CASES = ("good", "missing_ring", "gap", "wrong_kind_n", "wrong_kind_p", "gate_out", "gate_in",
         "outer", "double", "shared")

layout = kdb.Layout()
layout.dbu = 0.001
cell = layout.create_cell("rings")
layers = {name: layout.layer(*number) for name, number in {
    "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "nwell": (64, 20), "nsdm": (93, 44), "psdm": (94, 20)}.items()}


def draw(layer, left, bottom, right, top):
    cell.shapes(layers[layer]).insert(kdb.DBox(left, bottom, right, top))


# ROW of 5 um wide gates from x, returning the first gate's left edge and the row's box
def row(x, fingers, length, implant):
    pitch = length + 0.6
    right = x + 0.3 + fingers * pitch
    draw("diff", x, 0.0, right, 5.0)
    draw(implant, x - 0.125, -0.125, right + 0.125, 5.125)
    for k in range(fingers):
        gate = x + 0.3 + k * pitch
        draw("poly", gate, -0.15, gate + length, 5.15)
    return x + 0.3, kdb.DBox(x, -0.15, right, 5.15)


def frame(layer, inner, outer, gap):
    if gap:
        middle = inner.center().x
        draw(layer, outer.left, inner.top, middle - 0.1, outer.top)
        draw(layer, middle + 0.1, inner.top, outer.right, outer.top)
    else:
        draw(layer, outer.left, inner.top, outer.right, outer.top)
    draw(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    draw(layer, outer.left, inner.bottom, inner.left, inner.top)
    draw(layer, inner.right, inner.bottom, outer.right, inner.top)


# RING of 0.4 um tap around the hole, its implant 0.125 um wider on both sides
def ring(hole, implant, gap=False):
    frame("tap", hole, hole.enlarged(0.4, 0.4), gap)
    frame(implant, hole.enlarged(-0.125, -0.125), hole.enlarged(0.525, 0.525), gap)


case, path = sys.argv[1], sys.argv[2]
if case not in CASES:
    sys.exit(f"rings.py: unknown case {case}, expected one of {', '.join(CASES)}")

# PAIR: nMOS, L 0.5, 2 gates, in a p+ ring or else an n-well ring
first, box = row(0.0, 2, 0.5, "nsdm")
hole = box.enlarged(0.5, 0.5)
if case == "gate_out":
    hole.left = first + 0.005
if case == "gate_in":
    hole.left = first - 0.005
if case == "wrong_kind_n":
    frame("nwell", hole.enlarged(-0.2, -0.2), hole.enlarged(0.7, 0.7), False)
    ring(hole, "nsdm")
else:
    ring(hole, "psdm", gap=case == "gap")
if case == "double":
    ring(hole.enlarged(1.5, 1.5), "psdm")

# TAIL: nMOS, L 1.0, 3 gates
_, box = row(10.0, 3, 1.0, "nsdm")
if case != "missing_ring":
    ring(box.enlarged(0.5, 0.5), "psdm")

# LOAD: pMOS, L 1.0, 2 gates, in an n-well ring or else a p+ ring around its n-well
_, box = row(20.0, 2, 1.0, "psdm")
hole = box.enlarged(0.5, 0.5)
if case == "wrong_kind_p":
    well = hole.enlarged(-0.2, -0.2)
    ring(hole, "psdm")
else:
    well = hole.enlarged(1.0, 1.0)
    ring(hole, "nsdm")
draw("nwell", well.left, well.bottom, well.right, well.top)

# SINK: nMOS, L 0.5 like the pair, 4 gates in a ring of its own
if case == "shared":
    _, box = row(30.0, 4, 0.5, "nsdm")
    ring(box.enlarged(0.5, 0.5), "psdm")

# OUTER: a substrate ring around every group
if case == "outer":
    ring(kdb.DBox(-2.0, -3.0, 28.0, 8.0), "psdm")

layout.write(path)
