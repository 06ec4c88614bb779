"""Run inside KLayout (`klayout -b -r kuwen/layout/ring_holes.py -rd gds=... -rd out=...`): every
hole of the merged tap layer (65/44) of the GDS's top cell, as point lists in um, to JSON. A closed
guard ring is a tap polygon with a hole; the rule script asks which devices each hole contains."""
import json

import pya

ly = pya.Layout()
ly.read(gds)                                   # noqa: F821 (gds, out come from -rd)
top = ly.top_cell()
li = ly.layer(65, 44)
reg = pya.Region(top.begin_shapes_rec(li)).merged()
holes = []
for poly in reg.each():
    for h in range(poly.holes()):
        holes.append([[p.x * ly.dbu, p.y * ly.dbu] for p in poly.each_point_hole(h)])
with open(out, "w") as f:                      # noqa: F821
    json.dump(holes, f)
