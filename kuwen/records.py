"""Records: every measured figure held against its spec row, one record per row and case (and per
Monte Carlo row), with value, our limit, the brief's figure and the margin. Printed as one table;
kept in build/spec/<block>.json, one list for all views, which the sign-off table, the datasheet
and the open-figures list read."""
import json
import math

from kuwen import BUILD, cases, spec, write_atomic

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
        if row["bench"] == "layout_figures":
            # measured on the written layout by the block's own layout flow (kuwen_tile: DRC, LVS,
            # density, areas); no record is a failing row, not a pass
            v = (figures or {}).get(row["name"])
            if v is None:
                out.append(dict(base, corner="-", value=None, passed=None, margin=None,
                                note="measured on the layout (its block's layout flow)"))
            else:
                ok, m = spec.judge(row, v)
                out.append(dict(base, corner="layout", value=v, passed=ok, margin=m))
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


def write_json(recs, block, view):
    """Replace this view's records of the rows this run measured (its corner records, or its Monte
    Carlo records of one model section, or both); other rows, other views and other kinds stay."""
    path = SPEC_RECORDS / f"{block}.json"
    new_kinds = {_kind(r) for r in recs}
    keep = [r for r in load(block) if r.get("view") != view or _kind(r) not in new_kinds]
    new = [dict(row=r["row"], corner=r["corner"], view=r["view"], value=r["value"],
                limit=r["limit"], brief=r["brief"], unit=r["unit"], margin=r["margin"],
                **{"pass": r["passed"]}, **({"stats": r["stats"]} if "stats" in r else {}),
                **({"note": r["note"]} if "note" in r else {})) for r in recs]
    return write_atomic(path, json.dumps(keep + new, indent=1))


def worst(recs):
    """The record with the least margin; a failing or unmeasured record first."""
    def key(r):
        m = r.get("margin")
        bad = r.get("pass", r.get("passed")) is False or m is None or not math.isfinite(m)
        return (not bad, m if m is not None and math.isfinite(m) else -math.inf)
    return min(recs, key=key) if recs else None
