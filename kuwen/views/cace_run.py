"""Run a block's CACE datasheet (cace/<cell>.yaml, with its templates) in the `cace` package and
Kuwen's own bench on the same netlist and case, and put the figures side by side with the time
each took.

CACE is run as its command-line tool does (`cace <datasheet> -s <source> -p <parameters>`, two
jobs), its figures read from the summary it writes (its own unit conversion); Kuwen's are the
block's `ac` bench through the sign-off engine (kuwen.signoff.run_cases), KUWEN_JOBS jobs.
"""
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from kuwen import BUILD, ROOT, block as registry, cace_export, cases as cs, signoff

RUNS = BUILD / "cace" / "runs"


def parameters(cell) -> dict:
    """{CACE parameter: [result names]} of the block's templates."""
    out = {}
    for name, (_, _, variables, _) in cace_export.cace_benches(cell).templates().items():
        out[name.removesuffix(".sch").removeprefix(cell + "_")] = [v for v in variables if v]
    return out


def benches_of(cell) -> list:
    """The Kuwen benches the templates mirror (the amplifier's: ac, step)."""
    return sorted({b for _, _, _, b in cace_export.cace_benches(cell).templates().values()})


def read_summary(path: Path) -> dict:
    """{result: (value in the spec's unit, status)} from CACE's summary.md (its Typ Value)."""
    out = {}
    for line in path.read_text().splitlines():
        cells = [c.strip() for c in line.strip().strip("|").split("|")]
        if len(cells) < 10 or cells[2] in ("Result", "") or cells[2].startswith(":"):
            continue
        m = re.match(r"([-+0-9.eE]+)", cells[6])
        out[cells[2]] = (float(m.group(1)) if m else float("nan"), cells[9])
    return out


def run_cace(cell, source, jobs=2) -> dict:
    """CACE on `source` ('schematic' or 'rcx'): {"figures", "wall", "rc", "run"}."""
    cace_export.stage(cell, source)
    exe = Path(sys.executable).with_name("cace")
    run_path = RUNS / source
    if run_path.is_dir():
        shutil.rmtree(run_path)
    args = [str(exe), str(ROOT / "cace" / f"{cell}.yaml"), "-s", source, "-j", str(jobs), "--no-plot",
            "--no-progress-bar", "--run-path", str(run_path), "-p", *parameters(cell)]
    t0 = time.time()
    p = subprocess.run(args, capture_output=True, text=True, timeout=1800, cwd=ROOT,
                       env=dict(os.environ, OMP_NUM_THREADS="1"))
    wall = time.time() - t0
    runs = sorted(run_path.glob("RUN_*"))
    summary = runs[-1] / "summary.md" if runs else None
    if not summary or not summary.is_file():
        raise RuntimeError(f"CACE wrote no summary (exit {p.returncode}):\n{p.stdout[-3000:]}{p.stderr[-2000:]}")
    return {"figures": read_summary(summary), "wall": wall, "rc": p.returncode, "run": str(runs[-1])}


def run_ours(cell, source, case=cs.TT[0]) -> dict:
    blk = registry.get(cell)
    net = blk.netlist() if source == "schematic" else BUILD / "pex" / f"{cell}.rcx.spice"
    t0 = time.time()
    vals = signoff.run_cases(blk, net, [case], "short", f"cace_cmp_{source}", benches_of(cell))[case.key]
    return {"figures": vals, "wall": time.time() - t0}


def grid_tolerance(points_per_decade) -> float:
    """Largest relative difference, within one step of a log grid, between a crossing frequency
    interpolated linearly in frequency (ngspice's meas) and in log frequency (kuwen.measure) for a
    response straight in log-log: the two benches' own disagreement on GBW."""
    r = 10 ** (1 / points_per_decade)
    return max(abs(1 + (r - 1) * t - r ** t) / r ** t for t in [i / 200 for i in range(201)])


def tolerances(cell, ours: dict) -> dict:
    """Per figure, how far the two may differ (relative, or absolute for dB and degrees): the
    block's own rule where it has one (cace_benches.tolerance); the crossing frequency by the
    frequency grid's interpolation; the rest read at a grid point, so only the printed digits
    (CACE prints 3 decimals)."""
    mod = cace_export.cace_benches(cell)
    pts = mod.POINTS
    out = {}
    rows = {r["name"]: r for r in registry.get(cell).spec()["rows"]}
    for vs in parameters(cell).values():
        for v in vs:
            unit = rows[v]["unit"] if v in rows else "dB"
            own = mod.tolerance(v, ours.get(v, float("nan"))) if hasattr(mod, "tolerance") else None
            if own:
                out[v] = own
            elif v == "gbw":
                out[v] = ("rel", grid_tolerance(pts) + 1e-3)
            elif unit in ("dB", "deg"):
                out[v] = ("abs", 0.002)
            else:
                out[v] = ("rel", 0.002)
    return out


def compare(cell="kuwen_amp", sources=("schematic", "rcx")) -> dict:
    """Both tools on each source, one after the other in this run: figures, agreement, times."""
    out = {}
    for src in sources:
        c = run_cace(cell, src)
        o = run_ours(cell, src)
        tol = tolerances(cell, o["figures"])
        rows = {}
        for v, (kind, t) in tol.items():
            a, b = c["figures"].get(v, (float("nan"), "missing"))[0], o["figures"].get(v, float("nan"))
            d = (a / b - 1) if kind == "rel" else (a - b)
            rows[v] = {"cace": a, "ours": b, "diff": d, "kind": kind, "tol": t,
                       "agree": math.isfinite(d) and abs(d) <= t, "status": c["figures"].get(v, (0, "missing"))[1]}
        out[src] = {"rows": rows, "cace_wall": c["wall"], "ours_wall": o["wall"], "cace_rc": c["rc"],
                    "run": c["run"]}
    return out


def table(cmp: dict) -> str:
    L = ["| netlist | figure | CACE | Kuwen | difference | allowed | agree |", "|---|---|---|---|---|---|---|"]
    for src, r in cmp.items():
        for v, x in r["rows"].items():
            d = f"{100 * x['diff']:+.3f} %" if x["kind"] == "rel" else f"{x['diff']:+.4f}"
            t = f"{100 * x['tol']:.2f} %" if x["kind"] == "rel" else f"{x['tol']:.3f}"
            L.append(f"| {src} | {v} | {x['cace']:.6g} | {x['ours']:.6g} | {d} | {t} | {'yes' if x['agree'] else 'NO'} |")
    L += ["", "| netlist | CACE wall (s) | Kuwen wall (s) | CACE / Kuwen |", "|---|---|---|---|"]
    for src, r in cmp.items():
        L.append(f"| {src} | {r['cace_wall']:.1f} | {r['ours_wall']:.1f} | {r['cace_wall'] / r['ours_wall']:.2f} |")
    return "\n".join(L)


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--cell", default="kuwen_amp")
    ap.add_argument("--source", action="append", default=None)
    a = ap.parse_args()
    res = compare(a.cell, tuple(a.source or ("schematic", "rcx")))
    print(table(res))
    sys.exit(0 if all(x["agree"] for r in res.values() for x in r["rows"].values()) else 1)
