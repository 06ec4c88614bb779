"""Run inside KLayout (`klayout -b -r kuwen/layout/bbox.py -rd gds=... -rd out=...`): the top
cell's bounding box of the written GDS, in um, to JSON (the spec's area row)."""
import json

import pya

ly = pya.Layout()
ly.read(gds)                                   # noqa: F821 (gds, out come from -rd)
b = ly.top_cell().dbbox()
with open(out, "w") as f:                      # noqa: F821
    json.dump({"cell": ly.top_cell().name, "x0": b.left, "y0": b.bottom, "x1": b.right, "y1": b.top,
               "area_mm2": b.width() * b.height() * 1e-6}, f)
