"""`make layout`, `make drc`, `make lvs`, `make rules`, `make pex` and the layout faults.

Every check runs on the GDS as written, read back into Magic (DRC, extraction, rules) and KLayout
(DRC, the guard-ring holes). Results go to build/drc/, build/lvs/, build/rules/, build/pex/;
exit 1 on any failure, 2 on bad input.
"""
import argparse
import json
import re
import subprocess
import sys

from kuwen import BUILD, ROOT, pdk
from kuwen.layout import amp_layout, cap_bank, cl_hold, drc, lvs, pex, pga_layout, ptat_layout, rules, vcm_layout

CELLS = {"kuwen_amp": amp_layout, "kuwen_pga_bank": cap_bank, "kuwen_cl20p": cl_hold, "kuwen_ptat": ptat_layout,
         "kuwen_vcmref": vcm_layout, "kuwen_pga": pga_layout}
# what the layout rule script checks in each cell
RULES = {"kuwen_amp": dict(pair=True),
         "kuwen_pga_bank": dict(pair=False, banks=("SUM", {g: g for g in cap_bank.GROUPS})),
         "kuwen_ptat": dict(pair=False, pnp=("e1", "e2"))}
PEX_CELLS = ("kuwen_amp", "kuwen_pga_bank", "kuwen_pga")


def build(cell):
    return CELLS[cell].build()["gds"]


def _edit(text, old, new, count=1):
    if old not in text:
        raise RuntimeError(f"fault edit found no {old[:60]!r} in the generator's script")
    return text.replace(old, new, count)


def _remove_all(text, pieces):
    if not pieces:
        raise RuntimeError("fault edit found nothing to remove")
    for piece in pieces:
        text = _edit(text, piece, "")
    return text


def _fault_cases():
    """(name, cell, check, edited Tcl) for every planted layout fault."""
    cap = cl_hold.tcl()
    amp = amp_layout.tcl()
    ring = re.search(r"# guard ring begin\n.*?# guard ring end\n", amp, re.S).group(0)
    m5 = re.search(r"magic::gencell sky130::sky130_fd_pr__(\S+) M5A_0 w (\S+) l (\S+) ", amp)
    bank = cap_bank.tcl()
    b4 = re.findall(r"# bottom (C\d+_\d+) B4\n(box [^\n]+\npaint via2\n)", bank)
    ibias = re.search(r"# trunk IBIAS\nbox [^\n]+\npaint metal4\n", amp).group(0)
    inp = re.search(r"box (\d+)i \d+i \d+i (\d+)i\nlabel INP", amp)
    inn = re.search(r"box (\d+)i \d+i \d+i (\d+)i\nlabel INN", amp)
    x0, x1 = sorted((int(inp.group(1)), int(inn.group(1))))
    y = int(inp.group(2))
    ptat = ptat_layout.tcl()
    rl = re.search(rf"gencell sky130::{ptat_layout.RES} \S+ l (\S+) ", ptat)
    e1 = re.search(r"# e1 exit\nbox (\d+)i (\d+)i", ptat)
    ex, ey = int(e1.group(1)) + 40, int(e1.group(2)) + 40
    return [
        # a square of the array overlapping its neighbour's spacing: capm spacing rules
        ("hold cap: MiM spacing cut (a square's capm widened into the gap to its neighbour)", "kuwen_cl20p",
         "drc", _edit(cap, "select top cell\nwriteall",
                      "load sky130_fd_pr__cap_mim_m3_1_4B4HLL\nbox -5700i -10000i -5422i -5000i\n"
                      "paint mimcap\nload kuwen_cl20p\nselect top cell\nwriteall")),
        ("hold cap: net opened (top-plate bar removed)", "kuwen_cl20p", "lvs",
         _edit(cap, "box [lindex $bb 0]i [expr {[lindex $bb 3] + 300}]i [lindex $bb 2]i "
                    "[expr {[lindex $bb 3] + 700}]i\npaint metal4\n", "")),
        ("hold cap: nets shorted (metal4 bar across the plates' lines)", "kuwen_cl20p", "lvs",
         _edit(cap, "select top cell\nwriteall", "box [lindex $bb 0]i ${cy}i [lindex $bb 2]i "
                    "[expr {$cy + 200}]i\npaint metal4\nselect top cell\nwriteall")),
        ("bank: MiM spacing cut (a capm piece 0.5 um from unit C2_6's capm)", "kuwen_pga_bank", "drc",
         _edit(bank, "select top cell\nwriteall",
               f"box {6 * cap_bank.PX + 646}i {2 * cap_bank.PY + 100}i "
               f"{6 * cap_bank.PX + 846}i {2 * cap_bank.PY + 500}i\npaint mimcap\n"
               "select top cell\nwriteall")),
        ("bank: the 16x capacitor opened (its units' bottom-plate vias removed)", "kuwen_pga_bank", "lvs",
         _remove_all(bank, [v for _, v in b4])),
        ("amp: guard ring around the first stage removed", "kuwen_amp", "rules", _edit(amp, ring, "")),
        # small enough that every contact still lands on its riser: only the size is wrong
        ("amp: second-stage device M5A drawn 0.1 um longer", "kuwen_amp", "lvs-size",
         _edit(amp, m5.group(0), m5.group(0).replace(f" l {m5.group(3)} ",
                                                      f" l {float(m5.group(3)) + 0.1:g} "))),
        ("amp: nets shorted (INP and INN trunks joined at the top)", "kuwen_amp", "lvs",
         _edit(amp, "select top cell\nwriteall", f"box {x0}i {y - 40}i {x1 + 80}i {y + 40}i\npaint metal4\n"
                    "select top cell\nwriteall")),
        ("amp: net opened (the IBIAS trunk removed)", "kuwen_amp", "lvs", _edit(amp, ibias, "")),
        # netgen compares the kit's resistor only as a black box: the round-trip check sees the size
        ("ptat: res_xhigh_po drawn 2 um longer", "kuwen_ptat", "round-trip",
         _edit(ptat, rl.group(0), rl.group(0).replace(f" l {rl.group(1)} ", f" l {float(rl.group(1)) + 2:g} "))),
        ("ptat: Q1's emitter shorted to Q2's (metal2 from the centre unit to the array's e2 line)",
         "kuwen_ptat", "lvs", _edit(ptat, "select top cell\nwriteall",
                                    f"box {ex - ptat_layout.P}i {ey - 40}i {ex}i {ey + 40}i\npaint metal2\n"
                                    "select top cell\nwriteall")),
    ]


def faults():
    """Each fault is an edit of a copy of the generator's Tcl, run in build/faults/layout_<i>; the
    check that should catch it must fail. Returns rows (fault, check, caught)."""
    out = []
    for i, (name, cell, check, text) in enumerate(_fault_cases()):
        mod = CELLS[cell]
        gds = mod.build(text, BUILD / "faults" / f"layout_{i}")["gds"]
        if check == "drc":
            caught = not drc.run(gds, cell, tag=f"fault_{i}")["clean"]
        elif check == "rules":
            caught = not rules.run(gds, cell, tag=f"fault_{i}", **RULES[cell])["clean"]
        elif check == "round-trip":
            r = lvs.run(gds, cell, mod.schematic_netlist(), tag=f"fault_{i}")
            caught = bool(mod.check_round_trip(open(r["extracted"]).read()))
        else:
            r = lvs.run(gds, cell, mod.schematic_netlist(), tag=f"fault_{i}")
            # a size fault must show as a property error: the wiring is intact, only a size differs
            caught = r["property_errors"] if check == "lvs-size" else not r["match"]
        out.append((name, check, caught))
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("what", choices=("layout", "drc", "lvs", "rules", "pex", "faults"))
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
    summary = {}          # cell -> clean or not, for the sign-off table (kuwen.release)
    if a.what == "faults":
        for name, check, caught in faults():
            print(f"{name:75s} {check:8s} {'caught' if caught else 'MISSED'}")
            bad += not caught
        return 1 if bad else 0
    for c in cells:
        gds = build(c)
        if a.what == "layout":
            png = ROOT / "reports" / f"{c}_layout.png"
            subprocess.run(["klayout", "-zz", "-r", str(ROOT / "kuwen" / "layout" / "png.py"), "-rd",
                            f"gds={gds}", "-rd", f"png={png}"], check=True, timeout=300)
            box = BUILD / "results" / f"layout_area_{c}.json"
            box.parent.mkdir(parents=True, exist_ok=True)
            subprocess.run(["klayout", "-b", "-r", str(ROOT / "kuwen" / "layout" / "bbox.py"), "-rd",
                            f"gds={gds}", "-rd", f"out={box}"], check=True, timeout=300, capture_output=True)
            print(f"{c}: wrote {gds} and {png}; area {json.loads(box.read_text())['area_mm2']:.4f} mm2")
        elif a.what == "drc":
            r = drc.run(gds, c)
            print(f"{c}: magic drc(full) {r['magic']} errors, klayout {r['klayout']} errors")
            bad += not r["clean"]
            summary[c] = dict(ok=bool(r["clean"]), detail=f"magic {r['magic']}, klayout {r['klayout']} errors")
        elif a.what == "lvs":
            r = lvs.run(gds, c, CELLS[c].schematic_netlist())
            print(f"{c}: LVS {'Circuits match uniquely' if r['match'] else 'FAILS'} ({r['report']})")
            bad += not r["match"]
            summary[c] = dict(ok=bool(r["match"]), detail="match uniquely" if r["match"] else "no match")
            # kit devices that netgen compares only as black boxes: count and size checked here
            if hasattr(CELLS[c], "check_round_trip"):
                diff = CELLS[c].check_round_trip(open(r["extracted"]).read())
                print(f"{c}: pnp and resistor round trip " + ("; ".join(diff) if diff else "same devices, same sizes"))
                bad += bool(diff)
                summary[c + " round trip"] = dict(ok=not diff, detail="; ".join(diff) or "pnp counts, resistor lengths")
        elif a.what == "rules":
            if c not in RULES:
                continue
            r = rules.run(gds, c, **RULES[c])
            print(f"{c}: layout rules\n{r['text']}")
            bad += not r["clean"]
            summary[c] = dict(ok=bool(r["clean"]), detail="clean" if r["clean"] else "violations")
        elif c in PEX_CELLS:
            r = pex.run(gds, c, CELLS[c].PINS)
            print(f"{c}: wrote {r['netlist']} ({r['resistors']} R, {r['capacitors']} C)")
    if a.what in ("drc", "lvs", "rules"):
        _record(a.what, summary)
    return 1 if bad else 0


def _record(what, summary):
    """Merge this run's per-cell results into build/results/verify_<what>.json."""
    f = BUILD / "results" / f"verify_{what}.json"
    f.parent.mkdir(parents=True, exist_ok=True)
    old = json.loads(f.read_text()) if f.is_file() else {}
    f.write_text(json.dumps(old | summary, indent=1))


if __name__ == "__main__":
    sys.exit(main())
