"""The sign-off table that ends `make`: every spec row of every block, worst case over the corners
and Monte Carlo of the schematic and of the extracted netlist, beside our limit and the brief's
figure; then DRC, LVS, round trip and layout rules per cell. Read from what the flow wrote
(build/spec/<cell>.json, build/results/verify_<check>.json); exits 1 if anything fails or is missing.

  python -m kuwen.release [--cells kuwen_amp kuwen_pga]
"""
import argparse
import json
import math
import sys

from kuwen import BUILD, spec

CELLS = ("kuwen_amp", "kuwen_pga")
VIEWS = ("schematic", "rcx")          # the views the flow signs off; other views are debug or faults
CHECKS = ("drc", "lvs", "rules")


def _worst(recs):
    """The record with the least margin; a failing or unmeasured record first."""
    def key(r):
        m = r.get("margin")
        bad = r["pass"] is False or m is None or not math.isfinite(m)
        return (not bad, m if m is not None and math.isfinite(m) else -math.inf)
    return min(recs, key=key) if recs else None


def _cell(v):
    if v is None:
        return "missing"
    val = v["value"]
    s = "n/a" if val is None or not math.isfinite(val) else f"{val:.4g}"
    mark = "" if v["pass"] else " FAIL"
    corner = v["corner"].split(" ")[0]          # 'ss_85 (nsps)' -> 'ss_85'; Monte Carlo -> 'mc'
    return f"{s} {corner}{mark}"


def spec_table(cell):
    """Rows (row, unit, limit, brief, schematic worst, rcx worst, ok) and the failures."""
    f = BUILD / "spec" / f"{cell}.json"
    recs = json.loads(f.read_text()) if f.is_file() else []
    out, bad = [], []
    for row in spec.load(cell)["rows"]:
        worst = {}
        for view in VIEWS:
            rr = [r for r in recs if r["view"] == view and r["row"] == row["name"] and r["pass"] is not None]
            worst[view] = _worst(rr)
        # a row counts when the schematic and the extracted netlist both pass it
        ok = all(w is not None and w["pass"] for w in worst.values())
        if not ok:
            bad.append(f"{cell}.{row['name']}")
        out.append((row["name"], row["unit"], spec.fmt_bound(row["limit"]), spec.fmt_bound(row["brief"]),
                    _cell(worst["schematic"]), _cell(worst["rcx"]), ok))
    return out, bad


def verify_table():
    out, bad = [], []
    for what in CHECKS:
        f = BUILD / "results" / f"verify_{what}.json"
        res = json.loads(f.read_text()) if f.is_file() else {}
        if not res:
            bad.append(f"{what}: not run")
            out.append((what, "-", "not run", False))
        for cell, r in sorted(res.items()):
            out.append((what, cell, r["detail"], r["ok"]))
            if not r["ok"]:
                bad.append(f"{what} {cell}")
    return out, bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cells", nargs="+", default=list(CELLS))
    a = ap.parse_args(argv)
    try:
        for c in a.cells:
            spec.load(c)
    except (FileNotFoundError, spec.SpecError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    failures = []
    print("\n== sign-off: worst case per row (value and corner) over the CI corners and Monte Carlo ==")
    for c in a.cells:
        rows, bad = spec_table(c)
        failures += bad
        print(f"\n{c}")
        print(f"  {'row':24s} {'unit':7s} {'our limit':20s} {'brief':12s} {'schematic':20s} {'extracted (rcx)':20s} ok")
        for name, unit, lim, brief, sch, rcx, ok in rows:
            print(f"  {name:24s} {unit:7s} {lim:20s} {brief:12s} {sch:20s} {rcx:20s} {'yes' if ok else 'NO'}")
    rows, bad = verify_table()
    failures += bad
    print("\nlayout verification")
    for what, cell, detail, ok in rows:
        print(f"  {what:6s} {cell:30s} {detail:44s} {'yes' if ok else 'NO'}")
    print(f"\nsign-off: {'PASS' if not failures else 'FAIL: ' + ', '.join(failures)}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
