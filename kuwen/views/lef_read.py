"""Run with $PYTHON_EXE (KLayout's Python module): `lef_read.py cell.lef [cell.gds]` prints JSON
with what KLayout reads from the LEF (bounding box, pin shapes by layer, obstruction layers) and
from the GDS (bounding box, port labels by layer name)."""
import json
import sys

import klayout.db as db

# sky130 GDS layer numbers of the routing layers (the kit's layer map): drawing / label purposes
GDS_METALS = {67: "li1", 68: "met1", 69: "met2", 70: "met3", 71: "met4", 72: "met5"}
LABEL_PURPOSES = {5, 16}


def read_lef(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    pins, obs = {}, set()
    for li in ly.layer_indexes():
        name = ly.get_info(li).name or ""
        layer, _, kind = name.partition(".")
        for s in top.shapes(li).each():
            if kind == "PIN" and not s.is_text():
                pins.setdefault(None, []).append((layer, s.dbox))
            if kind == "OBS":
                obs.add(layer)
    # pin names: the reader puts each pin's name as a text on the LABEL layer of its metal
    named = {}
    for li in ly.layer_indexes():
        name = ly.get_info(li).name or ""
        layer, _, kind = name.partition(".")
        if kind != "LABEL":
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                t = s.dtext
                for pl, box in pins.get(None, []):
                    if pl == layer and box.contains(db.DPoint(t.x, t.y)):
                        named.setdefault(t.string, []).append([pl, box.left, box.bottom, box.right, box.top])
    b = top.dbbox()
    return {"cell": top.name, "bbox": [b.left, b.bottom, b.right, b.top], "pins": named,
            "obs_layers": sorted(obs)}


def read_gds(path):
    ly = db.Layout()
    ly.read(path)
    top = ly.top_cell()
    labels = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        if info.layer not in GDS_METALS or info.datatype not in LABEL_PURPOSES:
            continue
        for s in top.shapes(li).each():
            if s.is_text():
                t = s.dtext
                entry = [GDS_METALS[info.layer], t.x, t.y]
                if entry not in labels.setdefault(t.string, []):
                    labels[t.string].append(entry)
    b = top.dbbox()
    return {"cell": top.name, "bbox": [b.left, b.bottom, b.right, b.top], "labels": labels}


if __name__ == "__main__":
    out = {"lef": read_lef(sys.argv[1])}
    if len(sys.argv) > 2:
        out["gds"] = read_gds(sys.argv[2])
    print(json.dumps(out))
