"""The one sign-off engine: a block's benches over cases and its Monte Carlo, held against its spec.

  python -m kuwen.signoff --block kuwen_amp --cases ci --mc ci --report
  python -m kuwen.signoff --block kuwen_pga --view rcx --cases ci --mc 30     # extracted netlist
  python -m kuwen.signoff --block kuwen_amp --rows phase_margin,gbw --cases tt # only their benches
  python -m kuwen.signoff --block kuwen_amp --check build/results/x.json      # re-check results

The spec rows schedule the work: the benches run are those that the asked rows name (`bench:`),
and the Monte Carlo runs when a row asks for it (bench `mc`) and --mc is not 0. Results go to
build/results/<view>_<block>_<cases>.json, records to build/spec/<block>.json (kuwen.records), the
report to reports/<block>_signoff.md. Prints every record (row, case, value, limit, brief, margin);
exits 1 if any record fails, 2 on bad input.
"""
import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from kuwen import BUILD, block as registry, cases as cs, pdk, records, spec, write_atomic
from kuwen import ngspice as ng

RESULTS = BUILD / "results"
NETDIR = BUILD / "netlist"
PEXDIR = BUILD / "pex"


def benches_for(blk, doc, rows=None) -> list:
    """The block's benches that the rows (all rows when None) name, in the block's order."""
    want = {r["bench"] for r in doc["rows"] if rows is None or r["name"] in rows}
    return [b for b in blk.benches if b in want]


def wants_mc(blk, doc, rows=None) -> bool:
    return blk.mc is not None and any(r["bench"] == "mc" for r in doc["rows"] if rows is None or r["name"] in rows)


def sim_dir(blk, view):
    return BUILD / "sim" / f"{view}_{blk.name}"


def run_cases(blk, netlist, case_list, form="short", view="schematic", benches=None) -> dict:
    """Every scheduled bench at every case, in parallel: {case key: {figure: value}}."""
    benches = list(blk.benches) if benches is None else list(benches)
    jobs, owner = [], []
    for c in case_list:
        for b in benches:
            decks = blk.benches[b].decks(c, Path(netlist).resolve(), form)
            for k, (text, files) in enumerate(decks):
                wd = sim_dir(blk, view) / c.key / b
                jobs.append(ng.Job(b, text, wd if len(decks) == 1 else wd / f"part{k}", files))
                owner.append((c.key, b))
    t0 = time.time()
    res = ng.run_all(jobs, progress=f"{blk.name} {view} benches")
    vals = {c.key: {"_benches": benches} for c in case_list}
    walls, parts = {}, {}
    for (key, b), r in zip(owner, res):
        parts.setdefault((key, b), []).append(r)
    for (key, b), rs in parts.items():
        r = merge_parts(rs)
        vals[key].update(blk.benches[b].measure(r))
        walls.setdefault(b, []).append(r["_wall"])
    if jobs:
        print(f"  wall time {time.time() - t0:.0f} s; per bench (mean of cases): "
              + ", ".join(f"{b} {np.mean(w):.1f} s" for b, w in walls.items()))
    return vals


SCALES = ("time", "frequency")


def merge_parts(rs: list) -> dict:
    """The results of a bench split over several decks as if one deck had written them: each data
    file's vectors of every part side by side, on the first part's scale (time or frequency; a part
    whose transient took other time points is interpolated onto it). _wall is the parts' sum (CPU
    seconds of the bench), _dir the first part's folder."""
    if len(rs) == 1:
        return rs[0]
    out = {"_wall": sum(r["_wall"] for r in rs), "_dir": rs[0]["_dir"]}
    for f in rs[0]:
        if f.startswith("_"):
            continue
        base = dict(rs[0][f])
        scale = next((s for s in SCALES if s in base), None)
        for r in rs[1:]:
            for name, v in r[f].items():
                if name == scale:
                    continue
                if name in base:
                    raise ValueError(f"{f}: vector {name} written by two parts")
                if scale is not None and (len(v) != len(base[scale]) or
                                          not np.allclose(r[f][scale], base[scale], rtol=1e-9, atol=1e-15)):
                    v = np.interp(base[scale], r[f][scale], v)
                base[name] = v
        out[f] = base
    return out


def run_mc(blk, netlist, samples, seed0=1, view="schematic", corner=None) -> dict:
    """Monte Carlo in decks of blk.mc.chunk copies; deck k draws with seed seed0 + k."""
    mc = blk.mc
    corner = corner or mc.corner
    jobs, sizes = [], []
    for k, start in enumerate(range(0, samples, mc.chunk)):
        n = min(mc.chunk, samples - start)
        text, files = mc.deck(cs.Case(corner), Path(netlist).resolve(), n, seed0 + k)
        sub = "mc" if corner == mc.corner else f"mc_{corner}"
        jobs.append(ng.Job(f"mc{seed0 + k}", text, sim_dir(blk, view) / sub / f"seed{seed0 + k}", files))
        sizes.append(n)
    t0 = time.time()
    out = {}
    for r, n in zip(ng.run_all(jobs, progress=f"{blk.name} {view} monte carlo"), sizes):
        for k, v in mc.measure(r, n).items():
            out.setdefault(k, []).extend(v)
    print(f"  monte carlo: {samples} {mc.unit} in {time.time() - t0:.0f} s")
    return {"samples": out, "n": samples, "seeds": [seed0, seed0 + len(jobs) - 1], "corner": corner}


def default_netlist(blk, view) -> Path:
    if view.startswith("rcx") or view.startswith("fault"):
        p = PEXDIR / f"{blk.name}.rcx.spice"
        if not p.is_file():
            raise pdk.SetupError(f"{p} missing: run `make pex` first")
        return p
    return blk.netlist()


def area_of(blk):
    f = RESULTS / f"layout_area_{blk.name}.json"
    return json.loads(f.read_text()) if f.is_file() else None


def figures_of(blk):
    """The figures of the rows measured outside the block's benches (registry.ENGINE_BENCHES):
    its layout flow's and those another block's co-simulation wrote for it."""
    out = None
    for kind in ("layout_figures", "cosim_figures"):
        f = RESULTS / f"{kind}_{blk.name}.json"
        if f.is_file():
            out = (out or {}) | json.loads(f.read_text())
    return out


def check(blk, doc, res, view):
    mcf = blk.mc.figures(res["mc"]["samples"], spec.rows(doc)) if res.get("mc") else None
    return records.records(doc, res, view, mcf, area_of(blk), figures_of(blk))


def save(obj, name) -> Path:
    return write_atomic(RESULTS / f"{name}.json", json.dumps(obj, indent=1, default=float))


def run(blk, view="schematic", case_list=cs.CI, form="short", mc_samples=0, seed=1, netlist=None,
        rows=None, doc=None, name=None, report=False, quiet=False, mc_corner=None, merge=False):
    """Run, check, record. Returns (results, records, exit code). mc_corner: the Monte Carlo's
    model section, the block's own (mismatch only, tt_mm) when None, or mc_mm (the kit's process
    Monte Carlo with mismatch on: kuwen/pdk.py). merge: replace only the records of the cases run
    (kuwen.records.write_json; `make signoff-full` runs a block in parts and resumes from them)."""
    doc = doc or blk.spec()
    netlist = Path(netlist) if netlist else default_netlist(blk, view)
    t0 = time.time()
    benches = benches_for(blk, doc, rows) if case_list else []
    print(f"== {blk.name} ({view}): {len(case_list)} cases x benches {', '.join(benches) or '-'} ({form})"
          + (f", monte carlo {mc_samples} ({mc_corner or blk.mc.corner})" if mc_samples and wants_mc(blk, doc, rows)
             else "") + " ==")
    res = {"view": view, "block": blk.name, "form": form, "netlist": str(netlist),
           "cases": run_cases(blk, netlist, case_list, form, view, benches) if benches else {}}
    if mc_samples and wants_mc(blk, doc, rows):
        res["mc"] = run_mc(blk, netlist, mc_samples, seed, view, mc_corner)
    recs = check(blk, doc, res, view)
    if rows is not None:
        recs = [r for r in recs if r["row"] in rows]
    if not quiet:
        print(records.table(recs))
    save(res, name or f"{view}_{blk.name}")
    records.write_json(recs, blk.name, view, records.source(netlist, form), merge=merge)
    fails, na = records.summary(recs)
    if report:
        from kuwen import report as rep
        print(f"wrote {rep.write(blk, doc, recs, res, view)}")
    print(f"{blk.name} ({view}): {len(recs) - len(fails) - len(na)} passed, {len(fails)} failed, "
          f"{len(na)} not measured in this view ({time.time() - t0:.0f} s)")
    for r in fails:
        print(f"FAIL {r['row']} at {r['corner']}: {records.fmt(r['value'])} {r['unit']} against "
              f"{spec.fmt_bound(r['limit'])}")
    return res, recs, 1 if fails else 0


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--block", required=True)
    ap.add_argument("--cases", default="ci", help="tt, ci, full, none (Monte Carlo only), or corner_temp[,...]")
    ap.add_argument("--form", default="short", choices=("short", "full"))
    ap.add_argument("--mc", default="0", help="Monte Carlo samples: a number, 'ci' or 'full' (the block's)")
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--mc-corner", default=None, help="Monte Carlo model section: the block's (tt_mm, "
                    "mismatch only) or mc_mm (process and mismatch)")
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--netlist", default=None, help="default: the block's schematic, or build/pex for rcx views")
    ap.add_argument("--rows", default=None, help="only these spec rows (and so only their benches)")
    ap.add_argument("--spec", default=None, help="another spec file for the block")
    ap.add_argument("--check", default=None, help="re-check a results file instead of simulating")
    ap.add_argument("--name", default=None, help="results file name")
    ap.add_argument("--report", action="store_true")
    a = ap.parse_args(argv)
    try:
        pdk.check_tools(("ngspice",))
        blk = registry.get(a.block)
        doc = blk.spec(Path(a.spec) if a.spec else None)
        rows = None
        if a.rows:
            rows = set(a.rows.split(","))
            unknown = rows - set(spec.rows(doc))
            if unknown:
                raise spec.SpecError(f"no rows {sorted(unknown)} in {blk.name}'s spec")
        if a.check:
            res = json.loads(Path(a.check).read_text())
            recs = check(blk, doc, res, a.view)
            print(records.table(recs))
            records.write_json(recs, blk.name, a.view, records.source(res.get("netlist"), res.get("form")))
            fails, _ = records.summary(recs)
            print(f"{blk.name} ({a.view}): {len(fails)} failing record(s)")
            return 1 if fails else 0
        case_list = () if a.cases == "none" else cs.parse(a.cases)
        if a.mc in ("ci", "full"):
            n = (blk.mc.ci_samples if a.mc == "ci" else blk.mc.full_samples) if blk.mc else 0
        else:
            n = int(a.mc)
            if n < 0:
                raise pdk.SetupError("--mc must be 0 or more")
        if a.mc_corner:
            pdk.check_corner(a.mc_corner)
        if a.netlist and not Path(a.netlist).is_file():
            raise pdk.SetupError(f"{a.netlist} missing")
    except (pdk.SetupError, spec.SpecError, ValueError, FileNotFoundError, json.JSONDecodeError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    try:
        _, _, rc = run(blk, a.view, case_list, a.form, n, a.seed, a.netlist, rows, doc,
                       a.name or f"{a.view}_{blk.name}_{a.cases}", a.report, mc_corner=a.mc_corner)
    except pdk.SetupError as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return rc


if __name__ == "__main__":
    sys.exit(main())
