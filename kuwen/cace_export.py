"""`make cace`: each block's spec file written in the CACE datasheet format 5.2 (cace/<block>.yaml),
so the block can be taken into that ecosystem. Generated from blocks/<block>/spec.yaml: our limit as
CACE's minimum/maximum and the brief's figure in the description.

A block that carries CACE testbenches (`blocks/<block>/cace_benches.py`, `templates()`: xschem
testbench schematics with CACE{...} conditions) gets a datasheet CACE runs: the templates are drawn
into cace/templates/<block>/, each is one CACE parameter whose results are the spec rows it measures,
on the schematic (CACE netlists views/xschem/<block>.sch with xschem) or the extracted netlist
(build/pex/<block>.rcx.spice, staged by `stage()` where CACE looks for its rcx netlist, so that CACE
and Kuwen simulate the same extraction). Its other rows are measured by Kuwen's benches only and
listed in the datasheet's description; the area row is CACE's `magic_area` on the GDS.

A block without CACE testbenches keeps one parameter per row naming the Kuwen bench in
`tool.ngspice.template` (not runnable in CACE; its description says so).
"""
import importlib.util
import shutil
import sys

import yaml

from kuwen import BUILD, ROOT, block as registry, spec, write_atomic

CACE = ROOT / "cace"
CACE_FORMAT = 5.2
CACE_BUILD = BUILD / "cace"
# the simulator's start-up file CACE copies into every run: the one Kuwen's runner writes
# (kuwen/ngspice.py: one thread per ngspice), not the kit's, so both simulate alike
SPICEINIT = "set num_threads=1\n"


def cace_benches(cell):
    """The block's CACE testbench module, or None."""
    b = registry.get(cell)
    if not (b.folder / "cace_benches.py").is_file():
        return None
    return importlib.import_module(f"blocks.{cell}.cace_benches")


def write_templates(cell) -> list:
    """Draw the block's CACE testbenches into cace/templates/<cell>/ (xschem schematics)."""
    from kuwen.views import xschem
    mod = cace_benches(cell)
    out = CACE / "templates" / cell
    written = [write_atomic(out / "spiceinit", SPICEINIT)]
    for name, (items, code, _, _) in mod.templates().items():
        written.append(write_atomic(out / name, xschem.draw(items, code=[("bench", code)], cols=4)))
    return written


def stage(cell, source):
    """CACE reads its netlists from build/cace/netlist/<source>/<cell>.spice and re-extracts the
    layout when that file is older than the GDS: the extracted netlist of `make pex` is staged there,
    so CACE simulates the netlist Kuwen signs off (its own LVS extraction, which it makes beside,
    is the layout's, and `make lvs`'s when present)."""
    if source != "rcx":
        return
    for kind, src in (("rcx", BUILD / "pex" / f"{cell}.rcx.spice"),
                      ("layout", BUILD / "lvs" / cell / f"{cell}.lvs.spice")):
        if not src.is_file():
            if kind == "rcx":
                raise spec.SpecError(f"{src} missing: run `make pex` for {cell} first")
            continue
        dst = CACE_BUILD / "netlist" / kind / f"{cell}.spice"
        dst.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(src, dst)        # a fresh copy: newer than the GDS, so CACE keeps it


def _pin(p, info):
    t, d, desc = info
    return {"description": desc, "type": t, "direction": d, "Vmin": 0, "Vmax": 1.8}


def _limits(row, scale=1.0):
    lim = row["limit"]
    s = {"display": row["name"].replace("_", " "), "unit": row["unit"]}
    s["minimum"] = {"value": lim["min"] * scale} if "min" in lim else {"value": "any", "fail": False}
    s["maximum"] = {"value": lim["max"] * scale} if "max" in lim else {"value": "any", "fail": False}
    s["typical"] = {"value": "any", "fail": False}
    return s


def runnable_parameters(cell, doc):
    """CACE parameters of a block with testbenches: one per template, and the area on the layout."""
    rows = {r["name"]: r for r in doc["rows"]}
    mod = cace_benches(cell)
    held = getattr(mod, "HELD_TO", {})
    params, covered = {}, set()
    for name, (_, _, variables, bench) in mod.templates().items():
        pname = name.removesuffix(".sch").removeprefix(cell + "_")
        sp = {}
        named = [v for v in variables if v is not None]          # None: a column CACE ignores
        for v in named:
            row = rows.get(v) or rows.get(held.get(v))
            if row:
                sp[v] = _limits(row)
                sp[v]["display"] = v.replace("_", " ")
                b = row.get("brief")
                sp[v]["description"] = (f"brief's figure {b}" if b else "no figure in the brief") + \
                    (f"; held to the row {row['name']}" if row["name"] != v else "")
                covered.add(row["name"])
            else:
                sp[v] = {"display": v.replace("_", " "), "description": "not a spec row; printed beside Kuwen's",
                         "minimum": {"value": "any", "fail": False}, "maximum": {"value": "any", "fail": False},
                         "typical": {"value": "any", "fail": False}}
        params[pname] = {"description": f"{', '.join(named)} (template {name}: the circuit of Kuwen's "
                                        f"{bench} bench)",
                         "display": pname.replace("_", " "), "spec": sp,
                         "tool": {"ngspice": {"template": name, "format": "ascii", "suffix": ".data",
                                              "variables": list(variables),
                                              "spiceinit_path": f"cace/templates/{cell}/spiceinit"}}}
    area = next((r for r in doc["rows"] if r["bench"] == "layout_area"), None)
    if area:
        scale = 1e6 if area["unit"] == "mm2" else 1.0
        sp = _limits(area, scale)
        sp["unit"] = "um2"
        params["area"] = {"description": "layout bounding box (CACE magic_area on the GDS)",
                          "spec": {"area": sp}, "tool": "magic_area"}
        covered.add(area["name"])
    rest = [r["name"] for r in doc["rows"] if r["name"] not in covered]
    return params, rest


def datasheet(cell):
    doc = registry.get(cell).spec()
    cond = doc.get("conditions", {})
    params = {}
    if cace_benches(cell) is not None:
        params, rest = runnable_parameters(cell, doc)
        return _sheet(cell, doc, cond, params, runnable=True, rest=rest)
    for row in doc["rows"]:
        lim, brief = row["limit"], row.get("brief")
        s = {"display": row["name"].replace("_", " "), "unit": row["unit"],
             "description": (f"Kuwen bench {row['bench']}"
                             + (f"; brief's figure {brief}" if brief else "; no figure in the brief")
                             + ("; " + " ".join(row["reason"].split()) if row.get("reason") else ""))}
        s["minimum"] = {"value": lim["min"]} if "min" in lim else {"value": "any", "fail": False}
        s["maximum"] = {"value": lim["max"]} if "max" in lim else {"value": "any", "fail": False}
        s["typical"] = {"value": "any", "fail": False}
        if row["bench"] == "layout_area":
            tool = "magic_area"
        else:
            tool = {"ngspice": {"template": f"{row['bench']}.sch", "format": "ascii", "suffix": ".data",
                                "variables": [row["name"]]}}
        p = {"description": f"{row['name']} (measured by Kuwen's {row['bench']}; no CACE template supplied)",
             "spec": {row["name"]: s}, "tool": tool}
        if row["corners"] == "mc":
            p["conditions"] = {"corner": {"enumerate": ["tt_mm"]}}
        params[row["name"]] = p
    return _sheet(cell, doc, cond, params, runnable=False)


def _sheet(cell, doc, cond, params, runnable, rest=()):
    desc = doc["description"]
    if runnable and rest:
        desc += ("; measured by Kuwen's benches only (no CACE template): " + ", ".join(rest))
    paths = ({"root": "..", "schematic": "views/xschem", "layout": f"build/layout/{cell}",
              "netlist": "build/cace/netlist", "templates": f"cace/templates/{cell}",
              "runs": "build/cace/runs", "documentation": "build/cace/docs"} if runnable else
             {"root": "..", "schematic": "build/netlist", "layout": "build/layout",
              "netlist": "build/netlist", "documentation": "docs"})
    return {
        "name": cell, "description": desc, "PDK": "sky130A", "cace_format": CACE_FORMAT,
        "authorship": {"designer": "Kuwen", "company": "Kuwen", "license": "Apache 2.0"},
        "paths": paths,
        "pins": {p: _pin(p, info) for p, info in doc["pins"].items()},
        "default_conditions": _conditions(cond, runnable),
        "parameters": params,
    }


def _conditions(cond, runnable):
    """The default conditions. A runnable datasheet simulates each value CACE generates from them
    (every enumerated value and minimum, typical and maximum), so it holds the typical case only:
    a corner run is `conditions:` added to a parameter (or set on CACE's command line)."""
    if runnable:
        return {"vdd": {"display": "VDD", "unit": "V", "typical": cond.get("vdd", 1.8)},
                "temperature": {"display": "Temperature", "unit": "°C", "typical": cond.get("temp_C", 27)},
                "corner": {"display": "Corner", "typical": "tt"}}
    return {
        "vdd": {"display": "VDD", "unit": "V", "typical": cond.get("vdd", 1.8)},
        "temperature": {"display": "Temperature", "unit": "°C", "typical": cond.get("temp_C", 27),
                        "minimum": -20, "maximum": 85},
        "corner": {"display": "Corner", "typical": "tt", "enumerate": ["tt", "ss", "ff", "sf", "fs"]},
    }


def main(argv=None):
    cells = (argv or sys.argv[1:]) or registry.names()
    try:
        sheets = {c: datasheet(c) for c in cells}
    except (spec.SpecError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    CACE.mkdir(exist_ok=True)
    for c in sheets:
        if cace_benches(c) is not None:
            for f in write_templates(c):
                print(f"wrote {f}")
    for c, d in sheets.items():
        out = write_atomic(CACE / f"{c}.yaml", "# generated by `make cace` (kuwen/cace_export.py) from spec/"
                           + c + ".yaml\n" + yaml.safe_dump(d, sort_keys=False, allow_unicode=True))
        print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
