"""`make layout`, `make drc`, `make lvs` and the layout faults, on the cells laid out so far.

Every check runs on the GDS as written, read back into Magic (DRC, extraction) and KLayout (DRC).
Results go to build/drc/<cell>.txt and build/lvs/<cell>.txt; exit 1 on any failure, 2 on bad input.
"""
import argparse
import subprocess
import sys

from kuwen import BUILD, ROOT, pdk
from kuwen.layout import cl_hold, drc, lvs, magic

CELLS = {"kuwen_cl20p": cl_hold}


def build(cell):
    return CELLS[cell].build()["gds"]


def faults():
    """Each fault is an edit of a copy of the generator's Tcl in build/faults; the check that should
    catch it must fail. Returns rows (fault, check, caught)."""
    rows = []
    base = cl_hold.tcl()
    cases = [
        # a square of the array overlapping its neighbour's spacing: capm spacing rules
        ("hold cap: MiM spacing cut (a square's capm widened into the gap to its neighbour)", "drc",
         base.replace("select top cell\nwriteall",
                      "load sky130_fd_pr__cap_mim_m3_1_4B4HLL\nbox -5700i -10000i -5422i -5000i\n"
                      "paint mimcap\nload kuwen_cl20p\nselect top cell\nwriteall")),
        ("hold cap: net opened (top-plate bar removed)", "lvs",
         base.replace("box [lindex $bb 0]i [expr {[lindex $bb 3] + 300}]i [lindex $bb 2]i "
                      "[expr {[lindex $bb 3] + 700}]i\npaint metal4\n", "")),
        ("hold cap: nets shorted (metal4 bar across the plates' lines)", "lvs",
         base.replace("select top cell\nwriteall", "box [lindex $bb 0]i ${cy}i [lindex $bb 2]i "
                      "[expr {$cy + 200}]i\npaint metal4\nselect top cell\nwriteall")),
    ]
    for i, (name, check, text) in enumerate(cases):
        if text == base:
            raise RuntimeError(f"fault {name!r} did not change the generator's script")
        wd = BUILD / "faults" / f"layout_{i}"
        magic.run(text, wd, cl_hold.CELL)
        gds = wd / f"{cl_hold.CELL}.gds"
        if check == "drc":
            r = drc.run(gds, cl_hold.CELL, tag=f"fault_{i}")
            caught = not r["clean"]
        else:
            r = lvs.run(gds, cl_hold.CELL, cl_hold.schematic_netlist(), tag=f"fault_{i}")
            caught = not r["match"]
        rows.append((name, check, caught))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=("layout", "drc", "lvs", "faults"))
    ap.add_argument("--cell", default="all")
    a = ap.parse_args(argv)
    try:
        pdk.check_tools(("magic", "netgen", "klayout"))
        if a.cell != "all" and a.cell not in CELLS:
            raise pdk.SetupError(f"unknown cell {a.cell!r}; laid out so far: {', '.join(CELLS)}")
    except pdk.SetupError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    cells = list(CELLS) if a.cell == "all" else [a.cell]
    bad = 0
    if a.what == "faults":
        for name, check, caught in faults():
            print(f"{name:75s} {check:4s} {'caught' if caught else 'MISSED'}")
            bad += not caught
        return 1 if bad else 0
    for c in cells:
        gds = build(c)
        if a.what == "layout":
            png = ROOT / "reports" / f"{c}_layout.png"
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "kuwen" / "layout" / "png.py"), "-rd",
                            f"gds={gds}", "-rd", f"png={png}"], check=True, timeout=300)
            print(f"{c}: wrote {gds} and {png}")
        elif a.what == "drc":
            r = drc.run(gds, c)
            print(f"{c}: magic drc(full) {r['magic']} errors, klayout {r['klayout']} errors")
            bad += not r["clean"]
        else:
            r = lvs.run(gds, c, CELLS[c].schematic_netlist())
            print(f"{c}: LVS {'Circuits match uniquely' if r['match'] else 'FAILS'} ({r['report']})")
            bad += not r["match"]
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
