"""`make signoff-full`: run every block in parts, resumable; reports/signoff_full.md from the records.

  python -m kuwen.signoff_full run --block kuwen_amp --view schematic --form short   # one block, one view
  python -m kuwen.signoff_full run --block kuwen_ptat --view rcx --parts nom,mc       # some parts only
  python -m kuwen.signoff_full [--form short|full] [--seconds N]                     # the report

`run` splits a block's full sign-off into parts: the 17 cases with the kit's nominal R and C
(`nom`), the 15 cases of each R/C extreme (`rlcl`, `rhch`, `rhcl`, `rlch`), and the two 300-copy
Monte Carlos (`mc`: tt_mm, mismatch only; `mc_mm`: process and mismatch). Each part's decks run in
parallel (KUWEN_JOBS at a time) and its records are written when it ends. A part whose records are
all there already, from the same netlist (hash) and bench form, is skipped: an interrupted run
resumes where it stopped, and `--force` runs it again. A case part runs in chunks of five cases,
each recorded when it ends, and a deck whose outputs are on disk from this very deck text and
netlist is read back, not run again (kuwen/ngspice.py reusable): a stop loses at most the decks
running at the time. The time of each part goes to
build/results/signoff_full_parts.json and into the report.

Records of other build trees (other helpers' clones) are combined by copying build/spec/<block>.json
whole, or by `python -m kuwen.records merge OTHER/build`; the report names, per block and view,
the commit, tree, form and dates its records came from.

Every row of every block: its worst value and case over every record of the schematic and of the
extracted netlist (the sign-off table of kuwen/release.py), then what the records cover against
the full case set (kuwen/cases.py FULL: MOS x temperature x supply, MOS x R/C extremes x
temperature) and the two Monte Carlos (tt_mm: mismatch; mc_mm: the kit's process section with
mismatch on), every failing record, and the layout checks. What a record set lacks is listed by
case, never filled in. Exit 1 if any row fails or any case or Monte Carlo lacks a record.
"""
import argparse
import json
import os
import sys
import time

from kuwen import BUILD, REPORTS, block as registry, cases, records, release, spec, write_atomic

OUT = REPORTS / "signoff_full.md"
VIEWS = release.VIEWS
PARTS_LOG = BUILD / "results" / "signoff_full_parts.json"
MC_PARTS = {"mc": (None, 1001), "mc_mm": ("mc_mm", 2001)}      # part: (model section, first seed)


def part_cases(part):
    if part == "nom":
        return cases.PVT
    return tuple(c for c in cases.RCX if c.rc == part)


PARTS = ("nom",) + cases.RC + tuple(MC_PARTS)


def _rows(blk, doc, rows=None):
    return [r for r in doc["rows"] if r["bench"] not in ("layout_area",) and (rows is None or r["name"] in rows)]


def part_done(blk, doc, view, part, form, net_hash, rows=None) -> bool:
    """Whether the records hold every row of this part, from this netlist and form."""
    recs = [r for r in records.load(blk.name) if r["view"] == view
            and (r.get("source") or {}).get("netlist") == net_hash]
    if part in MC_PARTS:
        if not blk.mc or not any(r["corners"] == "mc" for r in _rows(blk, doc, rows)):
            return True
        sec = MC_PARTS[part][0] or blk.mc.corner
        want = [r["name"] for r in _rows(blk, doc, rows) if r["corners"] == "mc"]
        have = {r["row"] for r in recs if r["corner"].startswith(f"mc {sec} n={blk.mc.full_samples} ")}
        return set(want) <= have
    return _cases_done(blk, doc, view, part_cases(part), form, net_hash, rows, recs)


def _cases_done(blk, doc, view, case_list, form, net_hash, rows=None, recs=None) -> bool:
    if recs is None:
        recs = [r for r in records.load(blk.name) if r["view"] == view
                and (r.get("source") or {}).get("netlist") == net_hash]
    recs = [r for r in recs if (r.get("source") or {}).get("form") == form]
    have = {(r["row"], r["corner"].split(" ")[0]) for r in recs}
    for row in _rows(blk, doc, rows):
        if row["corners"] == "mc":
            continue
        for c in case_list:
            if c.supply_case and not row.get("supply", False):
                continue
            if (row["name"], c.key) not in have:
                return False
    return True


def _log_part(block, view, part, seconds, rc, form, net=None):
    log = json.loads(PARTS_LOG.read_text()) if PARTS_LOG.is_file() else {}
    # the times of another netlist's parts (an older circuit) leave the log
    log = {k: v for k, v in log.items() if not k.startswith(f"{block} {view} ") or v.get("netlist") == net}
    log[f"{block} {view} {part}"] = dict(seconds=round(seconds), rc=rc, form=form, netlist=net,
                                         date=time.strftime("%Y-%m-%d %H:%M", time.gmtime()),
                                         jobs=int(os.environ.get("KUWEN_JOBS", len(os.sched_getaffinity(0)))))
    write_atomic(PARTS_LOG, json.dumps(log, indent=1))


def run_block(blk, view, form, parts=PARTS, rows=None, force=False, chunk=5) -> int:
    """The block's full sign-off in one view, part by part; returns 1 if any record failed."""
    from kuwen import signoff
    os.environ.setdefault("KUWEN_REUSE", "1")      # decks already simulated for this netlist are read back
    doc = blk.spec()
    netlist = signoff.default_netlist(blk, view)
    h = records.netlist_hash(netlist)
    rc, t_all = 0, time.time()
    for part in parts:
        if not force and part_done(blk, doc, view, part, form, h, rows):
            print(f"== {blk.name} {view} {part}: records complete (netlist {h}, form {form}), skipped ==")
            continue
        if part not in MC_PARTS:
            # a case part in chunks of `chunk` cases, each recorded when it ends (resume by chunk)
            todo = part_cases(part)
            for k in range(0, len(todo), chunk):
                sub = todo[k:k + chunk]
                if not force and _cases_done(blk, doc, view, sub, form, h, rows):
                    continue
                t0 = time.time()
                _, recs, r = signoff.run(blk, view, sub, form, 0, 1, netlist, rows, doc,
                                         name=f"{view}_{blk.name}_full_{part}_{k // chunk}", quiet=True, merge=True)
                rc |= r
                _log_part(blk.name, view, f"{part}.{k // chunk}", time.time() - t0, r, form, h)
                print(f"== {blk.name} {view} {part} cases {k + 1}-{k + len(sub)}: {len(recs)} records in "
                      f"{time.time() - t0:.0f} s ==", flush=True)
            continue
        t0 = time.time()
        if part in MC_PARTS:
            sec, seed = MC_PARTS[part]
            if not blk.mc:
                continue
            _, recs, r = signoff.run(blk, view, (), form, blk.mc.full_samples, seed, netlist, rows, doc,
                                     name=f"{view}_{blk.name}_full_{part}", quiet=True, mc_corner=sec, merge=True)
        else:
            _, recs, r = signoff.run(blk, view, part_cases(part), form, 0, 1, netlist, rows, doc,
                                     name=f"{view}_{blk.name}_full_{part}", quiet=True, merge=True)
        rc |= r
        _log_part(blk.name, view, part, time.time() - t0, r, form, h)
        print(f"== {blk.name} {view} {part}: {len(recs)} records in {time.time() - t0:.0f} s ==", flush=True)
    # a part run before this one may have failed too: the verdict is the records'
    bad = [r for r in records.load(blk.name) if r["view"] == view and r["pass"] is False]
    print(f"== {blk.name} {view}: full sign-off parts done in {time.time() - t_all:.0f} s; "
          f"{len(bad)} failing record(s) ==")
    return 1 if bad or rc else 0


def _key(corner):
    return corner.split(" ")[0]


def coverage(blk, recs, view):
    """{row: missing case keys} for corner rows, and {mc section: samples} of the Monte Carlo."""
    full = {c.key: c for c in cases.FULL}
    missing, mc = {}, {}
    for row in blk.spec()["rows"]:
        if row["bench"] in registry.ENGINE_BENCHES:
            continue
        rr = [r for r in recs if r["view"] == view and r["row"] == row["name"]]
        if row["corners"] == "mc":
            for r in rr:
                sec, n = r["corner"].split(" ")[1], int(r["corner"].split("n=")[1].split(" ")[0])
                mc[sec] = max(mc.get(sec, 0), n)
            continue
        have = {_key(r["corner"]) for r in rr if r["value"] is not None}
        want = {k for k, c in full.items() if not c.supply_case or row.get("supply", False)}
        if want - have:
            missing[row["name"]] = sorted(want - have)
    return missing, mc


def _fails(recs, view):
    return [r for r in recs if r["view"] == view and r["pass"] is False]


def provenance(recs, view):
    """'commit form (tree, dates): n records' groups of one view's records."""
    groups = {}
    for r in recs:
        if r["view"] != view:
            continue
        s = r.get("source") or {}
        k = (s.get("commit", "no source recorded"), s.get("form") or "-", s.get("tree") or "-",
             s.get("netlist") or "-")
        g = groups.setdefault(k, [0, None, None])
        g[0] += 1
        d = s.get("date")
        if d:
            g[1] = d if g[1] is None else min(g[1], d)
            g[2] = d if g[2] is None else max(g[2], d)
    # the netlist of the newest records: records of another netlist are of an older circuit
    newest = max(groups.items(), key=lambda kv: kv[1][2] or "")[0][3] if groups else None
    out = []
    for (commit, form, tree, net), (n, d0, d1) in sorted(groups.items(), key=lambda kv: -kv[1][0]):
        when = "" if d0 is None else (f", {d0}" if d0 == d1 else f", {d0} to {d1}")
        stale = "" if net == newest else " **(another netlist than the newest records: an older circuit)**"
        out.append(f"{commit} form {form} ({tree}{when} UTC, netlist {net}): {n} records{stale}")
    return out


def part_times(block):
    log = json.loads(PARTS_LOG.read_text()) if PARTS_LOG.is_file() else {}
    return {k.split(" ", 1)[1]: v for k, v in log.items() if k.split(" ")[0] == block}


def write(blocks, form, seconds=None, note=None):
    head = ["# Full sign-off: every block, every corner, temperature, supply, R/C corner and both Monte Carlos", "",
            f"Written by `python -m kuwen.signoff_full` (the end of `make signoff-full FORM={form}`) on "
            f"{time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC from the records in build/spec/"
            + (f", after {seconds / 3600:.1f} h" if seconds else "") + ". "
            "Worst value and case per row over every record, schematic and extracted (with wire-to-wire "
            "coupling: kuwen/layout/pex.py); a row counts when every record of it passes in both views. "
            "The coverage under each block lists every case and Monte Carlo a row has no record of: those "
            "were not run. Each block says which commit, tree and bench form its records came from.", ""]
    summary = ["| block | rows | rows with a failing record | rows without a record in a view | schematic records | "
               "extracted records | row x view not run at every case | time (sch / rcx) |",
               "|---|---|---|---|---|---|---|---|"]
    failing_all = []
    L = []
    bad_rows, gaps = [], []
    for blk in blocks:
        recs = records.load(blk.name)
        table, bad = release.spec_table(blk)
        bad_rows += bad
        n_gaps0 = len(gaps)
        L += [f"## {blk.name}", "", "| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |",
              "|---|---|---|---|---|---|---|---|---|"]
        for name, unit, lim, brief, sch, rcx, ok in table:
            n = [len([r for r in recs if r["view"] == v and r["row"] == name]) for v in VIEWS]
            f = [len([r for r in _fails(recs, v) if r["row"] == name]) for v in VIEWS]
            L.append(f"| {name} | {unit} | {lim} | {brief} | {sch} | {rcx} | {n[0]} / {n[1]} | {f[0]} / {f[1]} | "
                     f"{'yes' if ok else '**NO**'} |")
        L.append("")
        times = part_times(blk.name)
        secs = {v: sum(t["seconds"] for k, t in times.items() if k.startswith(v + " ")) for v in VIEWS}
        for view in VIEWS:
            missing, mc = coverage(blk, recs, view)
            mc_text = ", ".join(f"{s} n={n}" for s, n in sorted(mc.items())) or "none"
            want_mc = {"tt_mm", "mc_mm"} if blk.mc else set()
            lack_mc = sorted(want_mc - set(mc))
            L.append(f"- {view}: Monte Carlo {mc_text}" + (f"; no record of {', '.join(lack_mc)}" if lack_mc else ""))
            for line in provenance(recs, view):
                L.append(f"  - records from {line}")
            tv = {k.split(" ", 1)[1]: t for k, t in times.items() if k.startswith(view + " ")}
            if tv:
                L.append("  - time per part: " + ", ".join(
                    f"{k} {t['seconds'] / 60:.0f} min ({t['jobs']} jobs, {t['date']})" for k, t in tv.items()))
            if lack_mc:
                gaps.append(f"{blk.name} {view} monte carlo {', '.join(lack_mc)}")
            if not missing:
                L.append(f"  - every row has a record at all {len(cases.FULL)} cases")
            groups = {}
            for row, keys in missing.items():
                gaps.append(f"{blk.name} {view} {row}")
                groups.setdefault(tuple(keys), []).append(row)
            for keys, rows in groups.items():
                n_all = len([c for c in cases.FULL if not c.supply_case])
                if len(keys) >= n_all:
                    what = "no record at any case"
                else:
                    what = f"no record at {len(keys)} case(s): " + ", ".join(keys[:12]) + \
                        (f" and {len(keys) - 12} more" if len(keys) > 12 else "")
                L.append(f"  - {', '.join(rows)}: {what}")
        fails = _fails(recs, "schematic") + _fails(recs, "rcx")
        if fails:
            shown = sorted(fails, key=lambda r: (r["margin"] if r["margin"] is not None else -1e9))[:12]
            L += ["", f"Failing records ({len(fails)}; the {len(shown)} with the least margin):", "",
                  "| row | view | case | value | our limit | brief |", "|---|---|---|---|---|---|"]
            for r in sorted(shown, key=lambda r: (r["row"], r["view"])):
                L.append(f"| {r['row']} | {r['view']} | {r['corner']} | {records.fmt(r['value'])} {r['unit']} | "
                         f"{spec.fmt_bound(r['limit'])} | {spec.fmt_bound(r['brief'])} |")
        L.append("")
        nrec = [len([r for r in recs if r["view"] == v]) for v in VIEWS]
        failing = [t[0] for t in table if any(r["row"] == t[0] for r in fails)]
        unrecorded = [t[0] for t in table if t[0] not in failing and "missing" in (t[4], t[5])]
        failing_all += [f"{blk.name}.{n}" for n in failing]
        summary.append(f"| {blk.name} | {len(table)} | {', '.join(failing) or 'none'} | "
                       f"{(', '.join(unrecorded) or 'none') if len(unrecorded) < len(table) else 'all'} | "
                       f"{nrec[0]} | {nrec[1]} | {len(gaps) - n_gaps0} | "
                       + " / ".join(f"{secs[v] / 60:.0f} min" if secs[v] else "-" for v in VIEWS) + " |")
    vrows, vbad = release.verify_table()
    L += ["## Layout checks", "", "| check | cell | result | ok |", "|---|---|---|---|"]
    L += [f"| {w} | {c} | {d} | {'yes' if ok else '**NO**'} |" for w, c, d, ok in vrows]
    verdict = "PASS" if not (bad_rows or vbad or gaps) else "FAIL"
    summary += ["", f"**Verdict: {verdict}.** Rows with a failing record: {', '.join(failing_all) or 'none'}; "
                f"rows not passing in both views (failing or without a record): {len(bad_rows)}. "
                f"Layout checks failing: {', '.join(vbad) or 'none'}. Record sets incomplete (row x view not "
                f"run at every case): {len(gaps)}.", "",
                f"Cases: {len(cases.PVT)} with the kit's nominal R and C (tt/ss/ff/sf/fs at -20/27/85 C, tt at "
                f"1.71 and 1.89 V) and {len(cases.RCX)} with the R/C extremes (every MOS corner with each of "
                "rlcl, rhch, rhcl, rlch: res_xhigh_po -15/+15 %, MiM low/high, the kit's ll/hh/hl/lh lines; "
                "kuwen/pdk.py), each at -20/27/85 C; case keys read `ff-rlcl_85`. Monte Carlo `tt_mm` draws "
                "mismatch, `mc_mm` the kit's process section with mismatch on (the kit's process spread of the "
                "sheet resistances is written GAUSS(0, ...), zero under ngspice: tests/test_corners.py). "
                f"Bench form: {form}. Run with `make signoff-full` or per block `make -C blocks/<block> "
                "signoff-full-schematic signoff-full-rcx FORM=short` (kuwen/signoff_full.py: in parts, "
                "resumable); records of other clones merged with `python -m kuwen.records merge`."
                + (f" {note}" if note else ""), ""]
    write_atomic(OUT, "\n".join(head + summary + L) + "\n")
    return verdict, bad_rows, vbad, gaps


def main_run(argv):
    ap = argparse.ArgumentParser(prog="python -m kuwen.signoff_full run", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--block", required=True)
    ap.add_argument("--view", default="schematic", choices=VIEWS)
    ap.add_argument("--form", default="full", choices=("short", "full"))
    ap.add_argument("--parts", default=",".join(PARTS), help=f"some of {','.join(PARTS)}")
    ap.add_argument("--rows", default=None, help="only these spec rows (and so only their benches)")
    ap.add_argument("--force", action="store_true", help="run parts whose records are complete again")
    a = ap.parse_args(argv)
    from kuwen import pdk
    try:
        blk = registry.get(a.block)
        parts = a.parts.split(",")
        unknown = set(parts) - set(PARTS)
        if unknown:
            raise pdk.SetupError(f"unknown parts {sorted(unknown)}; choose from {PARTS}")
        rows = set(a.rows.split(",")) if a.rows else None
        return run_block(blk, a.view, a.form, parts, rows, a.force)
    except (pdk.SetupError, spec.SpecError, KeyError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["run"]:
        return main_run(argv[1:])
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--form", default="full", choices=("short", "full"))
    ap.add_argument("--seconds", type=float, default=None)
    ap.add_argument("--note", default=None, help="how the records were run, when not by make signoff-full alone")
    a = ap.parse_args(argv)
    release.write_open(registry.all_blocks())
    verdict, bad, vbad, gaps = write(registry.all_blocks(), a.form, a.seconds, a.note)
    print(OUT.read_text())
    print(f"wrote {OUT}: {verdict}")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
