"""Run inside KLayout (`klayout -b -r kuwen/layout/gds_edit.py -rd op=... -rd dst=...`), called by
kuwen/layout/gds.py:

  op=join     the shapes of the flat GDS files `parts` ("a.gds,b.gds": the fill tiles Magic wrote)
              into one cell `cell`, database unit `dbu` (um), written to `dst`
  op=erase    every shape of layer `layer` ("41/28") deleted from cell `cell` of `src`, the rest
              written to `dst` (a planted fault: the metal2 fill cut)

Prints KUWEN_EDIT <n>: the number of shapes written or deleted; an edit that changes nothing is an
error (a fault whose target is gone must not pass as caught).
"""
import pya

v = dict(globals())


def arg(name, default=None):
    return v.get(name, default)


op = arg("op")
n = 0
if op == "join":
    ly = pya.Layout()
    ly.dbu = float(arg("dbu"))
    new = ly.create_cell(arg("cell"))
    for f in arg("parts").split(","):
        part = pya.Layout()
        part.read(f)
        for src in part.top_cells():
            if src.child_instances():
                raise RuntimeError(f"{f}: {src.name} is not flat")
            new.copy_shapes(src)                # layers by layer/datatype, database units converted
    n = sum(new.shapes(li).size() for li in ly.layer_indexes())
elif op == "erase":
    ly = pya.Layout()
    ly.read(arg("src"))
    top = ly.cell(arg("cell"))
    if top is None:
        raise RuntimeError(f"no cell {arg('cell')} in {arg('src')}")
    a, b = (int(t) for t in arg("layer").split("/"))
    shapes = top.shapes(ly.layer(a, b))
    n = shapes.size()
    shapes.clear()
else:
    raise RuntimeError(f"unknown op {op}")
print(f"KUWEN_EDIT {n}")
if n == 0:
    raise RuntimeError(f"{op} changed nothing")
ly.write(arg("dst"))
