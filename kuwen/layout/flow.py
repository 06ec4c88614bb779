"""`make layout`, `make drc`, `make lvs`, `make rules`, `make pex`, and the check of one planted
layout fault (kuwen/faults.py runs them). The cells are the blocks' (each block's `layouts`).

Every check runs on the GDS as written, read back into Magic (DRC, extraction, rules) and KLayout
(DRC, the guard-ring holes). Results go to build/drc/, build/lvs/, build/rules/, build/pex/;
exit 1 on any failure, 2 on bad input.
"""
import argparse
import json
import subprocess
import sys

from kuwen import BUILD, ROOT, block as registry, pdk, spec
from kuwen.layout import drc, lvs, pex, rules


def cells() -> dict:
    """cell -> layout module, from the blocks' folders (children before the cells that place them)."""
    return {c: m for c, (_, m) in registry.layout_cells().items()}


def build(cell):
    return cells()[cell].build()["gds"]


def check_fault(f, wd, tag):
    """A planted layout fault (kuwen.faults.LayoutFault): its edited script built in wd, or its edit
    of a copy of the built GDS written in wd; True when the check it names fails on that GDS."""
    mod = cells()[f.cell]
    gds = f.gds(wd) if f.gds else mod.build(f.script(), wd)["gds"]
    if f.check == "density":
        from kuwen.layout import fill
        return bool(fill.density_errors(fill.density(gds, f.cell, wd)))
    if f.check == "drc":
        return not drc.run(gds, f.cell, tag=tag, density=getattr(mod, "DENSITY", False))["clean"]
    if f.check == "rules":
        return not rules.run(gds, f.cell, tag=tag, **getattr(mod, "RULES", {}))["clean"]
    r = lvs.run(gds, f.cell, mod.schematic_netlist(), tag=tag, compare_with=getattr(mod, "lvs_compare", None))
    if f.check == "round-trip":
        return bool(mod.check_round_trip(open(r["extracted"]).read()))
    # a size fault must show as a property error: the wiring is intact, only a size differs
    return bool(r["property_errors"]) if f.check == "lvs-size" else not r["match"]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=("layout", "drc", "lvs", "rules", "pex"))
    ap.add_argument("--cell", default="all")
    ap.add_argument("--block", default=None, help="only this block's cells")
    a = ap.parse_args(argv)
    try:
        pdk.check_tools(("magic", "netgen", "klayout"))
        CELLS = cells()
        if a.cell != "all" and a.cell not in CELLS:
            raise pdk.SetupError(f"unknown cell {a.cell!r}; laid out so far: {', '.join(CELLS)}")
        chosen = list(CELLS) if a.cell == "all" else [a.cell]
        if a.block:
            own = {m.CELL for m in registry.get(a.block).layouts}
            chosen = [c for c in chosen if c in own]
    except (pdk.SetupError, spec.SpecError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    bad = 0
    summary = {}          # cell -> clean or not, for the sign-off table (kuwen.release)
    for c in chosen:
        if (a.what == "rules" and not hasattr(CELLS[c], "RULES")) or \
                (a.what == "pex" and not (getattr(CELLS[c], "PEX", False) or hasattr(CELLS[c], "pex_run"))):
            continue
        built = CELLS[c].build()
        gds = built["gds"]
        if a.what == "layout":
            png = ROOT / "reports" / f"{c}_layout.png"
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "kuwen" / "layout" / "png.py"), "-rd",
                            f"gds={gds}", "-rd", f"png={png}"], check=True, timeout=300)
            box = BUILD / "results" / f"layout_area_{c}.json"
            box.parent.mkdir(parents=True, exist_ok=True)
            subprocess.run(["klayout", "-b", "-r", str(ROOT / "kuwen" / "layout" / "bbox.py"), "-rd",
                            f"gds={gds}", "-rd", f"out={box}"], check=True, timeout=300, capture_output=True)
            print(f"{c}: wrote {gds} and {png}; area {json.loads(box.read_text())['area_mm2']:.4f} mm2")
            if hasattr(CELLS[c], "area_figures"):
                _figures(c, CELLS[c], **CELLS[c].area_figures(json.loads(box.read_text())["area_mm2"]))
        elif a.what == "drc":
            r = drc.run(gds, c, density=getattr(CELLS[c], "DENSITY", False))
            print(f"{c}: magic drc(full) {r['magic']} errors, klayout {r['klayout']} errors"
                  + (f"; density {', '.join(f'{k} {v:.3f}' for k, v in r['density'].items())}"
                     f" ({'; '.join(r['density_errors']) or 'inside the kit window'})" if "density" in r else ""))
            _figures(c, CELLS[c], drc_magic_errors=r["magic"], drc_klayout_errors=r["klayout"],
                     **{f"density_{k}": v for k, v in r.get("density", {}).items()})
            bad += not r["clean"]
            summary[c] = dict(ok=bool(r["clean"]), detail=f"magic {r['magic']}, klayout {r['klayout']} errors")
        elif a.what == "lvs":
            # a cell with fill (kuwen_tile) is compared without it: the fill is wired to nothing
            # (both DRC decks check its spacing to every drawn shape), and Magic reads the drawn
            # tile's own stream, not the one with the fill cell joined in (kuwen/layout/fill.py)
            gds = built.get("gds_nofill", gds)
            r = lvs.run(gds, c, CELLS[c].schematic_netlist(), compare_with=getattr(CELLS[c], "lvs_compare", None))
            print(f"{c}: LVS {'Circuits match uniquely' if r['match'] else 'FAILS'} ({r['report']})")
            bad += not r["match"]
            summary[c] = dict(ok=bool(r["match"]), detail="match uniquely" if r["match"] else "no match")
            _figures(c, CELLS[c], lvs_match=int(bool(r["match"])))
            # kit devices that netgen compares only as black boxes: count and size checked here
            if hasattr(CELLS[c], "check_round_trip"):
                diff = CELLS[c].check_round_trip(open(r["extracted"]).read())
                print(f"{c}: pnp and resistor round trip " + ("; ".join(diff) if diff else "same devices, same sizes"))
                bad += bool(diff)
                summary[c + " round trip"] = dict(ok=not diff, detail="; ".join(diff) or "pnp counts, resistor lengths")
        elif a.what == "rules":
            r = rules.run(gds, c, **CELLS[c].RULES)
            print(f"{c}: layout rules\n{r['text']}")
            bad += not r["clean"]
            summary[c] = dict(ok=bool(r["clean"]), detail="clean" if r["clean"] else "violations")
        else:
            # a cell with its own extraction (kuwen_tile: its analog part, the logic macro out)
            r = CELLS[c].pex_run(built) if hasattr(CELLS[c], "pex_run") else pex.run(gds, c, CELLS[c].PINS)
            print(f"{c}: wrote {r['netlist']} ({r['resistors']} R, {r['capacitors']} C)"
                  + (f"; {r['wrapper']}" if "wrapper" in r else ""))
    if a.what in ("drc", "lvs", "rules"):
        _record(a.what, summary)
    return 1 if bad else 0


def _figures(cell, mod, **vals):
    """A block's layout figures (spec rows with bench layout_figures) of its top cell, merged into
    build/results/layout_figures_<cell>.json; only for cells that declare FIGURES."""
    if not getattr(mod, "FIGURES", False):
        return
    f = BUILD / "results" / f"layout_figures_{cell}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    old = json.loads(f.read_text()) if f.is_file() else {}
    f.write_text(json.dumps(old | vals, indent=1))


def _record(what, summary):
    """Merge this run's per-cell results into build/results/verify_<what>.json."""
    f = BUILD / "results" / f"verify_{what}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    old = json.loads(f.read_text()) if f.is_file() else {}
    f.write_text(json.dumps(old | summary, indent=1))


if __name__ == "__main__":
    sys.exit(main())
