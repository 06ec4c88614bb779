"""Run inside KLayout (`klayout -b -r kuwen/layout/gds_density.py -rd gds=... -rd cell=... -rd out=...`):
the covered fraction of the top cell's bounding box on each layer, drawn shapes and fill together,
merged, to JSON. The layers are the kit's KLayout density deck's
(libs.tech/klayout/drc/met_min_ca_density.lydrc: each metal's drawing datatypes without its
labels and vias, with its fill datatype 28), and FOM and poly as Magic's density style of the
kit's tech file takes them (diffusion and tap with their fill)."""
import json

import pya

LAYERS = {
    "fom": ["65/20", "65/44", "23/28"],            # diff, tap, FOM fill
    "poly": ["66/20", "28/28"],
    "li": ["67/0-4,6-9,11-43,45-*", "56/28"],
    "m1": ["68/0-4,6-9,11-43,45-*", "36/28"],
    "m2": ["69/0-4,6-9,11-43,45-*", "41/28"],
    "m3": ["70/0-4,6-9,11-43,45-*", "34/28"],
    "m4": ["71/0-4,6-9,11-43,45-*", "51/28"],
    "m5": ["72/0-4,6-9,11-43,45-*", "59/28"],
}

ly = pya.Layout()
ly.read(gds)                                       # noqa: F821 (gds, cell, out come from -rd)
top = ly.cell(cell)                                # noqa: F821


def matches(spec, l, d):
    layer, dts = spec.split("/")
    if int(layer) != l:
        return False
    for part in dts.split(","):
        if part == "*":
            return True
        if "-" in part:
            a, b = part.split("-")
            if d >= int(a) and (b == "*" or d <= int(b)):
                return True
        elif d == int(part):
            return True
    return False


box = top.bbox()
full = box.width() * box.height()
res = {}
for name, specs in LAYERS.items():
    reg = pya.Region()
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if any(matches(s, info.layer, info.datatype) for s in specs):
            reg.insert(pya.Region(top.begin_shapes_rec(li)))
    reg.merge()
    res[name] = reg.area() / full
with open(out, "w") as f:                          # noqa: F821
    json.dump(res, f)
