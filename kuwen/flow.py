"""Run the amplifier benches over cases and Monte Carlo, in parallel, and keep the results.

  python -m kuwen.flow netlist                 # build/netlist/kuwen_amp.spice, smc_amp.spice
  python -m kuwen.flow sim  [--form short|full] [--cases ci|full|tt] [--view schematic]
  python -m kuwen.flow mc   [--samples N] [--seed S]
Results: build/results/<view>_<set>.json, read by kuwen.check.
"""
import argparse
import json
import sys
import time
from pathlib import Path

import numpy as np

from kuwen import BUILD, benches, pdk
from kuwen import ngspice as ng
from kuwen.gen import amp

NETDIR = BUILD / "netlist"
RESULTS = BUILD / "results"
MC_CHUNK = 10
CASE_SETS = {"tt": (benches.Case("tt", 27),), "ci": benches.CI_CASES, "full": benches.FULL_CASES}


def write_netlists(params_path=amp.PARAMS, outdir=NETDIR):
    out = {}
    for topo, cell in (("smffc", "kuwen_amp"), ("smc", "smc_amp")):
        p = amp.load_params(topo, params_path)
        path = outdir / f"{cell}.spice"
        text = amp.netlist(amp.amp(p), path)
        check_kit_only(text, path)
        out[cell] = path
    return out


def check_kit_only(text, path):
    """Every instance of the cell is a kit subcircuit, and the file loads no library itself."""
    lines = text.splitlines()
    if any(l.strip().lower().startswith((".lib", ".include")) for l in lines):
        raise RuntimeError(f"{path}: the netlist must not load a library")
    insts = [i for i, l in enumerate(lines) if l[:1].lower() in "xmrcl" and l.strip() and not l.startswith("*")]
    for i in insts:
        model = lines[i + 2].split()[1] if lines[i + 2].startswith("+") else ""
        if not model.startswith("sky130_fd_pr__"):
            raise RuntimeError(f"{path}: instance {lines[i]} is not a kit device ({model!r})")


def parse_cases(spec: str):
    if spec in CASE_SETS:
        return CASE_SETS[spec]
    cases = []
    for item in spec.split(","):
        corner, _, temp = item.partition("_")
        pdk.check_corner(corner)
        cases.append(benches.Case(corner, float(temp or 27)))
    return tuple(cases)


def run_cases(netlist, subckt, cases, form="short", tag="schematic", which=tuple(benches.DECKS)):
    jobs, owner = [], []
    for c in cases:
        js = benches.jobs_for(c, netlist, subckt, form, tag, which)
        jobs += js
        owner += [c.key] * len(js)
    t0 = time.time()
    res = ng.run_all(jobs, progress=f"{tag} benches")
    by_case, walls = {}, {}
    for key, job, r in zip(owner, jobs, res):
        by_case.setdefault(key, []).append((job, r))
        walls.setdefault(job.name, []).append(r["_wall"])
    values = {k: benches.measure(v) for k, v in by_case.items()}
    print(f"  wall time {time.time() - t0:.0f} s; per bench (mean of cases): "
          + ", ".join(f"{b} {np.mean(w):.1f} s" for b, w in walls.items()))
    return values


def run_mc(netlist, subckt, samples=30, seed0=1, tag="schematic", corner="tt_mm", with_ac=True):
    """Mismatch Monte Carlo: chunks of MC_CHUNK copies per deck, seed = seed0 + chunk index."""
    jobs, sizes = [], []
    for k, start in enumerate(range(0, samples, MC_CHUNK)):
        n = min(MC_CHUNK, samples - start)
        text, files = benches.deck_mc(benches.Case(corner), Path(netlist).resolve(), subckt, n,
                                      seed0 + k, with_ac)
        jobs.append(ng.Job(f"mc{seed0 + k}", text, BUILD / "sim" / tag / "mc" / f"seed{seed0 + k}", files))
        sizes.append(n)
    t0 = time.time()
    res = ng.run_all(jobs, progress=f"{tag} monte carlo")
    off, pm = [], []
    for r, n in zip(res, sizes):
        o, p = benches.measure_mc(r, n)
        off += o
        pm += p
    print(f"  monte carlo: {samples} samples in {time.time() - t0:.0f} s")
    return {"offset_mV": off, "phase_margin": pm, "seeds": [seed0, seed0 + len(jobs) - 1],
            "corner": corner}


def save(obj, name):
    RESULTS.mkdir(parents=True, exist_ok=True)
    path = RESULTS / f"{name}.json"
    tmp = path.with_suffix(".tmp")
    tmp.write_text(json.dumps(obj, indent=1, default=float))
    tmp.replace(path)          # nothing half-written is left behind
    return path


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("what", choices=("netlist", "sim", "mc"))
    ap.add_argument("--form", default="short", choices=("short", "full"))
    ap.add_argument("--cases", default="ci", help="tt, ci, full, or corner_temp[,corner_temp...]")
    ap.add_argument("--view", default="schematic")
    ap.add_argument("--netlist", default=None, help="netlist file (default: build/netlist/<cell>.spice)")
    ap.add_argument("--cell", default="kuwen_amp")
    ap.add_argument("--samples", type=int, default=30)
    ap.add_argument("--seed", type=int, default=1)
    ap.add_argument("--name", default=None, help="results file name")
    a = ap.parse_args(argv)
    try:
        pdk.check_tools(("ngspice",))
        if a.what == "netlist":
            for cell, path in write_netlists().items():
                print(f"wrote {path}")
            return 0
        netlist = Path(a.netlist) if a.netlist else NETDIR / f"{a.cell}.spice"
        if not netlist.is_file():
            raise pdk.SetupError(f"{netlist} missing: run `make netlist` first")
        if a.samples < 1:
            raise pdk.SetupError("--samples must be at least 1")
        if a.what == "sim":
            cases = parse_cases(a.cases)
            print(f"== {a.view}: {len(cases)} cases x {len(benches.DECKS)} benches ({a.form}) ==")
            vals = run_cases(netlist, a.cell, cases, a.form, a.view)
            path = save({"view": a.view, "cell": a.cell, "form": a.form, "cases": vals},
                        a.name or f"{a.view}_{a.cell}_{a.cases}")
        else:
            print(f"== {a.view}: monte carlo, {a.samples} samples from seed {a.seed} ==")
            mc = run_mc(netlist, a.cell, a.samples, a.seed, a.view)
            path = save({"view": a.view, "cell": a.cell, **mc}, a.name or f"{a.view}_{a.cell}_mc{a.samples}")
        print(f"wrote {path}")
    except (pdk.SetupError, ValueError) as e:
        print(f"error: {e}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
