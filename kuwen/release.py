"""The sign-off table that ends `make`, the list of figures not yet met, and the release.

  python -m kuwen.release              # the table; writes OPEN.md; exit 1 on any failure
  python -m kuwen.release --open       # writes OPEN.md from the records on disk and prints it
  python -m kuwen.release --release    # the table, then a git tag, refused while OPEN.md holds a row

The table: every spec row of every block, worst case over the corners and Monte Carlo of the
schematic and of the extracted netlist, beside our limit and the brief's figure; then DRC, LVS,
round trip and layout rules per cell. Read from what the flow wrote (build/spec/<block>.json,
build/results/verify_<check>.json).

OPEN.md, the one list of figures not yet met: every brief figure that a measured worst case does
not meet (schematic or extracted, any corner), every row failing our own limit, every row with
no record, then the hand-kept part (OPEN.hand.md: what the brief asks that is not built yet, one
line each with the issue that builds it).
"""
import argparse
import math
import subprocess
import sys
import time

from kuwen import ROOT, BUILD, block as registry, records, spec, write_atomic

VIEWS = ("schematic", "rcx")          # the views the flow signs off; other views are CI, debug or faults
OPEN_VIEWS = ("schematic", "rcx", "rcx_ci")   # any view that measures the design (CI's short extracted view too)
CHECKS = ("drc", "lvs", "rules")
OPEN = ROOT / "OPEN.md"
OPEN_HAND = ROOT / "OPEN.hand.md"


def _cell(v):
    if v is None:
        return "missing"
    val = v["value"]
    s = "n/a" if val is None or not math.isfinite(val) else f"{val:.4g}"
    mark = "" if v["pass"] else " FAIL"
    corner = v["corner"].split(" ")[0]          # 'ss_85 (nsps)' -> 'ss_85'; Monte Carlo -> 'mc'
    return f"{s} {corner}{mark}"


def spec_table(blk):
    """Rows (row, unit, limit, brief, schematic worst, rcx worst, ok) and the failures."""
    recs = records.load(blk.name)
    out, bad = [], []
    for row in blk.spec()["rows"]:
        worst = {}
        for view in VIEWS:
            rr = [r for r in recs if r["view"] == view and r["row"] == row["name"] and r["pass"] is not None]
            worst[view] = records.worst(rr)
        # a row counts when the schematic and the extracted netlist both pass it
        ok = all(w is not None and w["pass"] for w in worst.values())
        if not ok:
            bad.append(f"{blk.name}.{row['name']}")
        out.append((row["name"], row["unit"], spec.fmt_bound(row["limit"]), spec.fmt_bound(row["brief"]),
                    _cell(worst["schematic"]), _cell(worst["rcx"]), ok))
    return out, bad


def verify_table():
    import json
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


def _brief_miss(row, r):
    """The record's value against the brief's figure: (missed, value text)."""
    if r["value"] is None or not math.isfinite(r["value"]):
        return True
    return not spec.judge({"limit": row["brief"]}, r["value"])[0]


def open_rows(blocks):
    """[(block, row, what, value, corner, view, brief, limit)] of every figure not yet met."""
    out = []
    for blk in blocks:
        recs = [r for r in records.load(blk.name) if r["view"] in OPEN_VIEWS and r["pass"] is not None]
        for row in blk.spec()["rows"]:
            rr = [r for r in recs if r["row"] == row["name"]]
            lim, brf = spec.fmt_bound(row["limit"]), spec.fmt_bound(row["brief"])
            if not rr:
                out.append((blk.name, row["name"], "no record", "-", "-", "-", brf, lim))
                continue
            failing = [r for r in rr if not r["pass"]]
            if failing:
                w = records.worst(failing)
                out.append((blk.name, row["name"], "fails our limit", records.fmt(w["value"]), w["corner"],
                            w["view"], brf, lim))
                continue
            if row["brief"] is not None:
                missed = [r for r in rr if _brief_miss(row, r)]
                if missed:
                    w = min(missed, key=lambda r: spec.judge({"limit": row["brief"]}, r["value"])[1]
                            if r["value"] is not None else -math.inf)
                    out.append((blk.name, row["name"], "misses the brief", records.fmt(w["value"]), w["corner"],
                                w["view"], brf, lim))
    return out


def hand_rows():
    if not OPEN_HAND.is_file():
        return []
    return [l.strip() for l in OPEN_HAND.read_text().splitlines() if l.strip().startswith("- ")]


def write_open(blocks) -> tuple:
    rows, hand = open_rows(blocks), hand_rows()
    L = ["# Figures and requirements not yet met", "",
         f"Written by `make signoff` (`kuwen/release.py`) on {time.strftime('%Y-%m-%d')} from the records on disk "
         f"(views {', '.join(OPEN_VIEWS)}); the second part is kept by hand in `OPEN.hand.md`. "
         "`make release` refuses while this list holds a row.", "",
         "## Measured figures not met", ""]
    if rows:
        L += ["| block | row | what | worst value | at | view | brief | our limit |", "|---|---|---|---|---|---|---|---|"]
        L += [f"| {b} | {r} | {w} | {v} | {c} | {vw} | {brf} | {lim} |" for b, r, w, v, c, vw, brf, lim in rows]
    else:
        L.append("None: every row of every block meets our limit and the brief's figure in every record.")
    L += ["", "## Brief requirements not built yet (OPEN.hand.md)", ""] + (hand or ["None."])
    write_atomic(OPEN, "\n".join(L) + "\n")
    return rows, hand


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--blocks", nargs="+", default=None)
    ap.add_argument("--open", action="store_true", help="only write and print OPEN.md")
    ap.add_argument("--release", action="store_true", help="tag a release if the table passes and OPEN.md is empty")
    ap.add_argument("--tag", default=None, help="release tag (default: kuwen-<date>)")
    a = ap.parse_args(argv)
    try:
        blocks = [registry.get(b) for b in a.blocks] if a.blocks else registry.all_blocks()
        for b in blocks:
            b.spec()
    except spec.SpecError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    rows, hand = write_open(blocks)
    if a.open:
        print(OPEN.read_text())
        return 0
    failures = []
    print("\n== sign-off: worst case per row (value and corner) over the corners and Monte Carlo ==")
    for blk in blocks:
        table, bad = spec_table(blk)
        failures += bad
        print(f"\n{blk.name}")
        print(f"  {'row':24s} {'unit':7s} {'our limit':20s} {'brief':14s} {'schematic':22s} {'extracted (rcx)':22s} ok")
        for name, unit, lim, brief, sch, rcx, ok in table:
            print(f"  {name:24s} {unit:7s} {lim:20s} {brief:14s} {sch:22s} {rcx:22s} {'yes' if ok else 'NO'}")
    vrows, bad = verify_table()
    failures += bad
    print("\nlayout verification")
    for what, cell, detail, ok in vrows:
        print(f"  {what:6s} {cell:30s} {detail:44s} {'yes' if ok else 'NO'}")
    print(f"\nsign-off: {'PASS' if not failures else 'FAIL: ' + ', '.join(failures)}")
    print(f"figures not yet met: {len(rows)} measured, {len(hand)} not built (OPEN.md)")
    if a.release:
        if failures or rows or hand:
            print("release refused: the sign-off fails or OPEN.md holds a row", file=sys.stderr)
            return 1
        tag = a.tag or f"kuwen-{time.strftime('%Y%m%d')}"
        subprocess.run(["git", "tag", "-a", tag, "-m", "sign-off PASS, OPEN.md empty"], cwd=ROOT, check=True)
        print(f"tagged {tag}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
