"""Run ngspice decks in batch mode and read back what their control blocks wrote.

Decks write results with `wrdata` (wr_singlescale, wr_vecnames): one ASCII table with a header,
which avoids the raw-file header that vlsirtools 7 cannot parse with ngspice 45.
"""
import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

WRDATA_OPTS = "set wr_singlescale\nset wr_vecnames\noption numdgt=10\n"


class SimError(RuntimeError):
    pass


@dataclass
class Job:
    name: str
    deck: str                      # full deck text; its control block writes <name>.dat files
    workdir: Path
    outputs: list = field(default_factory=list)   # data file names the deck writes


def read_wrdata(path: Path) -> dict:
    """A wrdata table with vector names in the first line -> {name: array}."""
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    return {n: data[:, i] for i, n in enumerate(names)}


def reusable(job: Job) -> bool:
    """Whether the job's workdir holds this very deck's outputs from a finished run: the same deck
    text, every output written after the deck and after every file the deck includes (so not from
    an older netlist at the same path). KUWEN_REUSE=1 (`make signoff-full`) reads them back instead
    of simulating again, which makes a stopped run resumable deck by deck."""
    deck = job.workdir / f"{job.name}.sp"
    outs = [job.workdir / o for o in job.outputs]
    if not outs or not deck.is_file() or not all(o.is_file() for o in outs) or deck.read_text() != job.deck:
        return False
    t_out = min(o.stat().st_mtime for o in outs)
    inc = [Path(m) for m in re.findall(r"^\.(?:include|lib)\s+(\S+)", job.deck, re.M | re.I)]
    return deck.stat().st_mtime <= t_out and all(not f.is_file() or f.stat().st_mtime < t_out for f in inc)


def run(job: Job, timeout: float = 900) -> dict:
    # KUWEN_SIM_TIMEOUT (s) for decks that run longer on a loaded machine (kuwen_agc's co-simulation
    # of the whole chain: about ten CPU-minutes a deck)
    timeout = float(os.environ.get("KUWEN_SIM_TIMEOUT", timeout))
    if os.environ.get("KUWEN_REUSE") == "1" and reusable(job):
        res = {o: read_wrdata(job.workdir / o) for o in job.outputs}
        return dict(res, _wall=0.0, _dir=job.workdir, _reused=True)
    job.workdir.mkdir(parents=True, exist_ok=True)
    deck = job.workdir / f"{job.name}.sp"
    deck.write_text(job.deck)
    # one thread per ngspice: the jobs fill the cores themselves. ngspice sizes its OpenMP pool to
    # every core of the machine, not to the CPU affinity it was given, and under a 2-core affinity
    # two jobs with eight spinning threads each ran 18x slower than with one thread each.
    (job.workdir / ".spiceinit").write_text("set num_threads=1\n")
    for o in job.outputs:
        (job.workdir / o).unlink(missing_ok=True)
    t0 = time.time()
    env = dict(os.environ, OMP_NUM_THREADS="1")
    p = subprocess.run(["ngspice", "-b", deck.name], cwd=job.workdir, capture_output=True,
                       text=True, timeout=timeout, env=env)
    (job.workdir / f"{job.name}.log").write_text(p.stdout + p.stderr)
    missing = [o for o in job.outputs if not (job.workdir / o).is_file()]
    if p.returncode != 0 or missing:
        errs = [l for l in (p.stdout + p.stderr).splitlines() if re.search(r"error|fatal", l, re.I)]
        raise SimError(f"{job.name}: ngspice exit {p.returncode}, missing {missing}; "
                       + " | ".join(errs[:5]) + f" (log in {job.workdir})")
    res = {o: read_wrdata(job.workdir / o) for o in job.outputs}
    res["_wall"] = time.time() - t0
    res["_dir"] = job.workdir
    return res


RCX_GB = 2.5


def _mem_available_gb() -> float:
    try:
        for line in open("/proc/meminfo"):
            if line.startswith("MemAvailable:"):
                return int(line.split()[1]) / 1e6
    except OSError:
        pass
    return 8.0


def run_all(jobs, workers: int | None = None, progress: str = "") -> list:
    """Run jobs in parallel on the available cores, printing how many are done of how many."""
    workers = workers or int(os.environ.get("KUWEN_JOBS", len(os.sched_getaffinity(0))))
    if any(".rcx.spice" in j.deck for j in jobs):
        # an extracted amplifier deck holds about 2.2 GB (thousands of parasitic nodes and a model
        # instance per device): run no more at once than the free memory takes
        workers = max(1, min(workers, int(_mem_available_gb() / RCX_GB)))
    out = [None] * len(jobs)
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futs = {ex.submit(run, j): i for i, j in enumerate(jobs)}
        done = 0
        for f in as_completed(futs):
            out[futs[f]] = f.result()
            done += 1
            if progress:
                print(f"  [{progress}] {done}/{len(jobs)} simulations done", flush=True)
    return out
