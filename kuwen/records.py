"""Records: every measured figure held against its spec row, one record per row and case (and per
Monte Carlo row), with value, our limit, the brief's figure and the margin. Printed as one table;
kept in build/spec/<block>.json, one list for all views, which the sign-off table, the datasheet
and the open-figures list read.

Every record carries its `source`: the commit of the tree that ran it (and whether that tree had
uncommitted edits), the tree's path, the bench form, the date and a hash of the netlist simulated.
Records of several build trees combine into one (the lead's main) by copying a block's file whole, or
by `python -m kuwen.records merge OTHER/build ... [--blocks B ...]`, which takes each record from the
tree that ran it last (only the named blocks' files) and the layout checks cell by cell; the reports
name the commit, form and netlist hash of every record.
"""
import argparse
import hashlib
import json
import math
import subprocess
import sys
import time
from pathlib import Path

from kuwen import BUILD, ROOT, cases, spec, write_atomic

SPEC_RECORDS = BUILD / "spec"


def _base(row, view):
    return dict(row=row["name"], view=view, limit=row["limit"], brief=row["brief"], unit=row["unit"])


def records(doc, res, view="schematic", mc_figures=None, area=None, figures=None):
    """res: {'cases': {case key: {figure: value}}, 'mc': {...}}. mc_figures: [(row, value, stats)]
    from the block's Monte Carlo. area: the layout's bounding box (build/results/layout_area_<cell>
    .json, written by `make layout`) for rows measured by bench layout_area."""
    out = []
    rows = spec.rows(doc)
    for row in doc["rows"]:
        base = _base(row, view)
        if row["bench"] == "layout_area":
            if area is None:
                out.append(dict(base, corner="-", value=None, passed=None, margin=None,
                                note="measured on the layout (make layout)"))
            else:
                ok, m = spec.judge(row, area["area_mm2"])
                out.append(dict(base, corner="layout", value=area["area_mm2"], passed=ok, margin=m))
            continue
        if row["bench"] in ("layout_figures", "cosim_figures"):
            # measured on the written layout by the block's own layout flow (kuwen_tile: DRC, LVS,
            # density, areas), or by another block's co-simulation (the tile's power: kuwen_agc's
            # view tile_rcx, at the case it names); no record is a failing row, not a pass
            lay = row["bench"] == "layout_figures"
            v = (figures or {}).get(row["name"])
            if v is None:
                out.append(dict(base, corner="-", value=None, passed=None, margin=None,
                                note="measured on the layout (its block's layout flow)" if lay else
                                "measured by a co-simulation (make cosim-tile)"))
            else:
                ok, m = spec.judge(row, v)
                out.append(dict(base, corner="layout" if lay else figures.get(f"{row['name']}_case", "-"),
                                value=v, passed=ok, margin=m))
            continue
        if row["corners"] == "mc":
            continue
        for key, vals in (res or {}).get("cases", {}).items():
            if cases.is_supply_key(key) and not row.get("supply", False):
                continue
            if "_benches" in vals and row["bench"] not in vals["_benches"]:
                continue                      # this run did not schedule the row's bench
            v = vals.get(row["name"])
            ok, m = spec.judge(row, v if v is not None else float("nan"))
            out.append(dict(base, corner=cases.label(key), value=v, passed=ok, margin=m))
    mc = (res or {}).get("mc")
    for name, value, stats in mc_figures or ():
        r = rows[name]
        ok, m = spec.judge(r, value)
        out.append(dict(_base(r, view), corner=mc_tag(mc), value=value, passed=ok, margin=m, stats=stats))
    return out


def mc_tag(mc) -> str:
    return f"mc {mc['corner']} n={mc['n']} seeds {mc['seeds'][0]}-{mc['seeds'][1]}"


def fmt(v, nd=4):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "n/a"
    return f"{v:.{nd}g}"


def table(recs):
    head = f"{'row':22s} {'corner':32s} {'value':>10s} {'limit':>14s} {'brief':>14s} {'margin':>9s}  result"
    lines = [head, "-" * len(head)]
    for r in recs:
        res = "n/a" if r["passed"] is None else ("pass" if r["passed"] else "FAIL")
        lines.append(f"{r['row']:22s} {r['corner'][:32]:32s} {fmt(r['value']):>10s} "
                     f"{spec.fmt_bound(r['limit']):>14s} {spec.fmt_bound(r['brief']):>14s} "
                     f"{fmt(r['margin']):>9s}  {res}" + (f"  ({r['note']})" if r.get("note") else ""))
    return "\n".join(lines)


def summary(recs):
    fails = [r for r in recs if r["passed"] is False]
    na = [r for r in recs if r["passed"] is None]
    return fails, na


def load(block) -> list:
    path = SPEC_RECORDS / f"{block}.json"
    return json.loads(path.read_text()) if path.is_file() else []


def _kind(r):
    """A record's row and kind: a corner record, or a Monte Carlo record of one model section
    ('mc tt_mm n=...': mismatch only; 'mc mc_mm n=...': process and mismatch), which replace only
    records of their own kind."""
    c = r["corner"]
    return (r["row"], c.split(" ")[1] if c.startswith("mc ") else False)


def _git(*args):
    try:
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True, timeout=30).stdout.strip()
    except (OSError, subprocess.SubprocessError):
        return ""


def netlist_hash(netlist) -> str | None:
    p = Path(netlist) if netlist else None
    return hashlib.sha1(p.read_bytes()).hexdigest()[:12] if p and p.is_file() else None


def source(netlist=None, form=None) -> dict:
    """Where a run's records come from: commit (with '+' when the tree had uncommitted edits of
    blocks/ or kuwen/), the tree, the bench form, the date (UTC) and the netlist's hash."""
    commit = _git("rev-parse", "--short=10", "HEAD") or "unknown"
    if _git("status", "--porcelain", "--", "blocks", "kuwen"):
        commit += "+"
    return dict(commit=commit, tree=str(ROOT), form=form, date=time.strftime("%Y-%m-%d %H:%M", time.gmtime()),
                netlist=netlist_hash(netlist))


def _case_key(r):
    c = r["corner"]
    return c if c.startswith("mc ") or c in ("-", "layout") else c.split(" ")[0]


def _slot(r):
    """What one record stands for: its row, view and case (a Monte Carlo record: its model section)."""
    kind = _kind(r)
    return (r["row"], r["view"], kind[1] if kind[1] else _case_key(r))


def write_json(recs, block, view, src=None, merge=False):
    """Replace this view's records of the rows this run measured (its corner records, or its Monte
    Carlo records of one model section, or both); other rows, other views and other kinds stay.
    merge=True (`make signoff-full`, which runs a block's cases in parts): replace only the records
    of the cases this run measured, and drop this view's records of these rows that another netlist
    (another circuit) wrote, so that the parts of one circuit add up and no part of an older one stays."""
    path = SPEC_RECORDS / f"{block}.json"
    old = load(block)
    if merge:
        slots = {_slot(r) for r in recs}
        rows = {r["row"] for r in recs}
        net = (src or {}).get("netlist")
        keep = [r for r in old if r.get("view") != view or (_slot(r) not in slots and not (
            r["row"] in rows and (r.get("source") or {}).get("netlist") != net))]
    else:
        new_kinds = {_kind(r) for r in recs}
        keep = [r for r in old if r.get("view") != view or _kind(r) not in new_kinds]
    new = [dict(row=r["row"], corner=r["corner"], view=r["view"], value=r["value"],
                limit=r["limit"], brief=r["brief"], unit=r["unit"], margin=r["margin"],
                **{"pass": r["passed"]}, **({"stats": r["stats"]} if "stats" in r else {}),
                **({"note": r["note"]} if "note" in r else {}), **({"source": src} if src else {}))
           for r in recs]
    return write_atomic(path, json.dumps(keep + new, indent=1))


def merge_trees(sources, dest=None, blocks=None) -> dict:
    """Combine the records of other build trees into dest: per block, each record slot (row, view,
    case) from whichever tree wrote it last (by its source date; a record without one counts as
    oldest), and the layout checks (results/verify_*.json) and areas cell by cell, the other
    tree's where it has the cell. Returns {block: records now}."""
    dest = Path(dest) if dest else SPEC_RECORDS.parent
    out = {}
    for src in map(Path, sources):
        spec_dir = src / "spec" if (src / "spec").is_dir() else src
        for f in sorted(spec_dir.glob("*.json")):
            block = f.stem
            if blocks and block not in blocks:
                continue
            cur = {_slot(r): r for r in (json.loads((dest / "spec" / f.name).read_text())
                                          if (dest / "spec" / f.name).is_file() else [])}
            for r in json.loads(f.read_text()):
                s = _slot(r)
                date = lambda x: (x.get("source") or {}).get("date") or ""
                if s not in cur or date(r) >= date(cur[s]):
                    cur[s] = r
            write_atomic(dest / "spec" / f.name, json.dumps(list(cur.values()), indent=1))
            out[block] = len(cur)
        res = src / "results" if (src / "results").is_dir() else None
        for f in sorted(res.glob("verify_*.json")) if res else ():
            mine = dest / "results" / f.name
            d = json.loads(mine.read_text()) if mine.is_file() else {}
            d.update(json.loads(f.read_text()))
            write_atomic(mine, json.dumps(d, indent=1))
        for f in sorted(res.glob("layout_area_*.json")) if res else ():
            write_atomic(dest / "results" / f.name, f.read_text())
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description="records of other build trees merged into this one")
    sub = ap.add_subparsers(dest="cmd", required=True)
    m = sub.add_parser("merge", help="merge OTHER/build (or OTHER/build/spec) into this tree's build/")
    m.add_argument("trees", nargs="+")
    m.add_argument("--blocks", nargs="+", default=None,
                   help="take only these blocks' records from the trees (the blocks each clone owns)")
    a = ap.parse_args(argv)
    for t in a.trees:
        if not Path(t).is_dir():
            print(f"error: {t} is not a folder", file=sys.stderr)
            return 2
    for block, n in merge_trees(a.trees, blocks=a.blocks).items():
        print(f"{block}: {n} records")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def worst(recs):
    """The record with the least margin; a failing or unmeasured record first."""
    def key(r):
        m = r.get("margin")
        bad = r.get("pass", r.get("passed")) is False or m is None or not math.isfinite(m)
        return (not bad, m if m is not None and math.isfinite(m) else -math.inf)
    return min(recs, key=key) if recs else None
