"""Hold every measured figure against the spec file, at every corner and in Monte Carlo.

  python -m kuwen.check --results build/results/schematic_kuwen_amp_ci.json \
                        --mc build/results/schematic_kuwen_amp_mc30.json [--report]
Prints one table (row, corner, value, our limit, brief, margin, pass), writes
build/spec/<cell>.json, optionally reports/<cell>_signoff.md, and exits 1 on any failing row.
"""
import argparse
import json
import math
import sys
from pathlib import Path

import numpy as np
import yaml

from kuwen import BUILD, ROOT, spec

LABELS = ROOT / "params" / "corner_labels.yaml"
NOT_IN_VIEW = {"layout_area": "measured on the layout (issue 5)"}


def corner_label(key):
    """'sf_27' -> 'sf_27 (nfps)': corners named by what they measure."""
    if LABELS.is_file():
        lab = yaml.safe_load(LABELS.read_text())
        c = key.split("_")[0]
        if c in lab and lab[c] not in ("typ",):
            return f"{key} ({lab[c]})"
    return key


def _supply_case(key):
    return key.endswith("V")


def records(doc, res, mc=None, view="schematic", area=None):
    """One record per row and corner (and per Monte Carlo row). area: the layout's bounding box
    (build/results/layout_area_<cell>.json, written by `make layout`) for the area row."""
    out = []
    for row in doc["rows"]:
        base = dict(row=row["name"], view=view, limit=row["limit"], brief=row["brief"], unit=row["unit"])
        if row["bench"] == "layout_area" and area is not None:
            v = area["area_mm2"]
            ok, m = spec.judge(row, v)
            out.append(dict(base, corner="layout", value=v, passed=ok, margin=m))
            continue
        if row["bench"] in NOT_IN_VIEW:
            out.append(dict(base, corner="-", value=None, passed=None, margin=None,
                            note=NOT_IN_VIEW[row["bench"]]))
            continue
        if row["corners"] == "mc":
            continue
        for key, vals in (res or {}).get("cases", {}).items():
            if _supply_case(key) and not row.get("supply", False):
                continue
            v = vals.get(row["name"])
            ok, m = spec.judge(row, v if v is not None else float("nan"))
            out.append(dict(base, corner=corner_label(key), value=v, passed=ok, margin=m))
    if mc:
        rows = spec.rows(doc)
        n = len(mc["offset_mV"])
        tag = f"mc {mc.get('corner', 'tt_mm')} n={n} seeds {mc['seeds'][0]}-{mc['seeds'][1]}"
        off = np.array(mc["offset_mV"])
        if "offset_sigma" in rows:
            r = rows["offset_sigma"]
            sd = float(off.std(ddof=1))
            ok, m = spec.judge(r, sd)
            lim = r["limit"]["max"]
            out.append(dict(row="offset_sigma", view=view, limit=r["limit"], brief=r["brief"],
                            unit=r["unit"], corner=tag, value=sd, passed=ok, margin=m,
                            stats=dict(mean=float(off.mean()), sigma=sd, worst=float(np.abs(off).max()),
                                       yield_3sigma=float(np.mean(np.abs(off) <= 3 * lim)))))
        if mc.get("phase_margin") and "phase_margin" in rows:
            r = rows["phase_margin"]
            pm = np.array(mc["phase_margin"])
            ok, m = spec.judge(r, float(pm.min()))
            out.append(dict(row="phase_margin", view=view, limit=r["limit"], brief=r["brief"],
                            unit=r["unit"], corner=tag + " (worst)", value=float(pm.min()), passed=ok,
                            margin=m, stats=dict(mean=float(pm.mean()), sigma=float(pm.std(ddof=1)),
                                                 worst=float(pm.min()),
                                                 yield_=float(np.mean([spec.judge(r, x)[0] for x in pm])))))
    return out


def fmt(v, unit=""):
    if v is None or (isinstance(v, float) and not math.isfinite(v)):
        return "n/a"
    return f"{v:.4g}"


def table(recs):
    head = f"{'row':18s} {'corner':32s} {'value':>10s} {'limit':>12s} {'brief':>12s} {'margin':>9s}  result"
    lines = [head, "-" * len(head)]
    for r in recs:
        res = "n/a" if r["passed"] is None else ("pass" if r["passed"] else "FAIL")
        lines.append(f"{r['row']:18s} {r['corner'][:32]:32s} {fmt(r['value']):>10s} "
                     f"{spec.fmt_bound(r['limit']):>12s} {spec.fmt_bound(r['brief']):>12s} "
                     f"{fmt(r['margin']):>9s}  {res}" + (f"  ({r['note']})" if r.get("note") else ""))
    return "\n".join(lines)


def summary(recs):
    fails = [r for r in recs if r["passed"] is False]
    na = [r for r in recs if r["passed"] is None]
    return fails, na


def write_json(recs, cell, view):
    path = BUILD / "spec" / f"{cell}.json"
    path.parent.mkdir(parents=True, exist_ok=True)
    old = json.loads(path.read_text()) if path.is_file() else []
    keep = [r for r in old if r.get("view") != view]        # other views' records stay
    new = [dict(row=r["row"], corner=r["corner"], view=r["view"], value=r["value"],
                limit=r["limit"], brief=r["brief"], unit=r["unit"], margin=r["margin"],
                **{"pass": r["passed"]}, **({"stats": r["stats"]} if "stats" in r else {}),
                **({"note": r["note"]} if "note" in r else {})) for r in recs]
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(keep + new, indent=1))
    tmp.replace(path)
    return path


def lecture_psrr(res):
    """Simulated low-frequency PSRR at tt beside the lecture's two-stage DC expressions."""
    from kuwen import benches
    from kuwen import ngspice as ng
    from kuwen.gen import amp
    from kuwen.flow import NETDIR
    p = amp.load_params("smffc")
    models = {d: p["devices"][d]["model"] for d in benches.OPDEV}
    case = benches.Case()
    text, files = benches.deck_opdev(case, (NETDIR / "kuwen_amp.spice").resolve(), "kuwen_amp", models)
    r = ng.run(ng.Job("opdev", text, BUILD / "sim" / "schematic" / "opdev", files))
    out = benches.psrr_lecture_check(r["opdev.dat"])
    ac = ng.read_wrdata(BUILD / "sim" / "schematic" / case.key / "ac" / "ac.dat")
    out["psrr_plus_dc_sim"] = float(ac["psrrp"][0])
    out["psrr_minus_dc_sim"] = float(ac["psrrm"][0])
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--cell", default="kuwen_amp")
    ap.add_argument("--results", action="append", default=[])
    ap.add_argument("--mc", default=None)
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--spec", default=None)
    ap.add_argument("--report", action="store_true", help="also write reports/<cell>_signoff.md")
    ap.add_argument("--smc", default=None, help="results of the SMC variant, shown beside SMFFC")
    ap.add_argument("--area", default=None, help="layout bounding box JSON (make layout)")
    a = ap.parse_args(argv)
    try:
        doc = spec.load(a.cell, Path(a.spec) if a.spec else None)
        res = {"cases": {}}
        for p in a.results:
            res["cases"].update(json.loads(Path(p).read_text())["cases"])
        mc = json.loads(Path(a.mc).read_text()) if a.mc else None
        area = json.loads(Path(a.area).read_text()) if a.area and Path(a.area).is_file() else None
    except (spec.SpecError, FileNotFoundError, json.JSONDecodeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    if not res["cases"]:
        print("error: no results to check (run the benches first)", file=sys.stderr)
        return 2
    recs = records(doc, res, mc, a.view, area)
    print(table(recs))
    fails, na = summary(recs)
    path = write_json(recs, a.cell, a.view)
    if a.report:
        from kuwen import design, signoff, sizing
        from kuwen.gmid.lut import LUT, NPZ
        hand = None
        if NPZ.is_file() and a.cell == "kuwen_amp":
            d = design.DEFAULT
            hand = sizing.figures(d, sizing.predict(d, LUT.load()))
        smc = None
        if a.smc and Path(a.smc).is_file():
            smc = next(iter(json.loads(Path(a.smc).read_text())["cases"].values()))
        lect = None
        if a.cell == "kuwen_amp" and a.view == "schematic":
            lect = lecture_psrr(res)
        signoff.write(a.cell, doc, recs, res, mc, a.view, hand, smc, lect)
    print(f"\n{len(recs) - len(fails) - len(na)} passed, {len(fails)} failed, {len(na)} not measured in "
          f"this view; records in {path}")
    for r in fails:
        print(f"FAIL {r['row']} at {r['corner']}: {fmt(r['value'])} {r['unit']} against "
              f"{spec.fmt_bound(r['limit'])}")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
