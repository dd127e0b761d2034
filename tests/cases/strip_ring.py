import sys

import klayout.db as kdb

source, target = sys.argv[1], sys.argv[2]
layout = kdb.Layout()
layout.read(source)
top = layout.top_cell()
top.flatten(True)


def region(number):
    return kdb.Region(top.shapes(layout.layer(*number))).merged()


gates = region((66, 20)) & region((65, 20))
rings = (region((65, 44)) & region((94, 20))) - region((64, 20))

# the p+ ring with the smallest hole that holds gates
chosen, smallest = None, None
for ring in rings.merged().each():
    for k in range(ring.holes()):
        hole = kdb.Polygon(list(ring.each_point_hole(k)))
        if gates.inside(kdb.Region(hole)).is_empty():
            continue
        if smallest is None or hole.area() < smallest:
            chosen, smallest = ring, hole.area()
if chosen is None:
    sys.exit(f"strip_ring.py: {source} has no p+ ring around gates")

# TAP REMOVAL
taps = top.shapes(layout.layer(65, 44))
doomed = [shape for shape in taps.each()
          if not kdb.Region(shape.polygon).interacting(kdb.Region(chosen)).is_empty()]
for shape in doomed:
    taps.erase(shape)
print(f"removed {len(doomed)} tap shapes of the p+ ring at {chosen.bbox()}")
layout.write(target)
