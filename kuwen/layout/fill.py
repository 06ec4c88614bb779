"""Fill and density of a finished layout (a tile), as the kit does them.

Fill: Magic's `wafflefill(tiled)` output style of the kit's tech file, the one and the way the
kit's libs.tech/magic/generate_fill.py drives it: the drawn layout cut into tiles of at most
700 x 700 um (equal ones here, so that the processes share the work evenly), each tile flattened (with 1.6 um around it) and its fill written to a GDS of its
own; the style keeps fill 3 um inside each tile's edge. The tiles are shared among `jobs` Magic
processes run side by side. The tile files are joined into one cell, <cell>_fill, by KLayout
(kuwen/layout/gds_edit.py `place`), as the kit joins its fill cells to the top cell without reading
them back into Magic. The fill depends only on the drawn layout: it is kept under the digest of
the unfilled GDS (kuwen/layout/gds.py digest) and reused while that is unchanged.

Density: the covered fraction of the cell's bounding box per layer, drawn shapes and fill merged
(KLayout, kuwen/layout/gds_density.py, the kit's KLayout density deck's layers). Limits are the
kit's whole-chip figures (libs.tech/magic/check_density.py: FOM 33-57 %, li and metal1-4 35-60 %,
metal5 45-76 %; poly has none there). The kit checks them over 700 x 700 um windows of a chip; a
tile about one window large is checked whole. `density_magic` is the same figure by Magic's
`density` output style (the kit's check_density.py), slower: the full form (make drc) prints both.
"""
import hashlib
import os
import re
import shutil
import subprocess
from pathlib import Path

from kuwen import BUILD
from kuwen.layout import gds as gdsx, magic

LIMITS = {"fom": (0.33, 0.57), "li": (0.35, 0.60), "m1": (0.35, 0.60), "m2": (0.35, 0.60),
          "m3": (0.35, 0.60), "m4": (0.35, 0.60), "m5": (0.45, 0.76)}
LAYERS = ("fom", "poly", "li", "m1", "m2", "m3", "m4", "m5")
STEP_UM = 700                                  # the kit's fill tile (generate_fill.py)
CACHE = BUILD / "layout" / "fill_cache"


def _fill_script(nofill: Path, cell: str, part: int, jobs: int) -> str:
    """One Magic process's share of the tiles (every jobs-th tile from `part`)."""
    return f"""drc off
tech unlock *
snap internal
gds read {nofill}
load {cell}
select top cell
cif ostyle wafflefill(tiled)
box values 0 0 0 0
box size {STEP_UM}um {STEP_UM}um
set step [box values]
set sw [lindex $step 2]
set sh [lindex $step 3]
select top cell
set full [box values]
lassign $full xmin ymin xmax ymax
set nx [expr {{int(ceil(($xmax - $xmin + 0.0) / $sw))}}]
set ny [expr {{int(ceil(($ymax - $ymin + 0.0) / $sh))}}]
# tiles of equal size, none larger than the kit's: the processes get equal shares
set sw [expr {{int(ceil(($xmax - $xmin + 0.0) / $nx))}}]
set sh [expr {{int(ceil(($ymax - $ymin + 0.0) / $ny))}}]
set k 0
for {{set y 0}} {{$y < $ny}} {{incr y}} {{
  for {{set x 0}} {{$x < $nx}} {{incr x}} {{
    if {{$k % {jobs} == {part}}} {{
      set xlo [expr {{$xmin + $x * $sw}}]
      set ylo [expr {{$ymin + $y * $sh}}]
      set xhi [expr {{min($xlo + $sw, $xmax)}}]
      set yhi [expr {{min($ylo + $sh, $ymax)}}]
      box values $xlo $ylo $xhi $yhi
      box grow c 1.6um
      flatten -dobox -nolabels {cell}_fill_${{x}}_$y
      load {cell}_fill_${{x}}_$y
      select top cell
      erase comment
      box values $xlo $ylo $xhi $yhi
      paint comment
      gds write {cell}_fill_${{x}}_$y.gds
      puts "KUWEN_FILL_TILE {cell}_fill_${{x}}_$y.gds"
      load {cell}
      cellname delete {cell}_fill_${{x}}_$y
    }}
    incr k
  }}
}}
"""


def fill_gds(nofill: Path, cell: str, wd: Path, jobs: int | None = None) -> Path:
    """A GDS of the fill tiles of the unfilled layout `nofill` (cells <cell>_fill_<x>_<y>), from the
    cache when the drawn layout is the one it was made for."""
    jobs = jobs or int(os.environ.get("KUWEN_JOBS", "2"))
    # the drawn layout and the fill script itself (its tiling) make the fill
    key = hashlib.sha256((gdsx.digest(nofill) + _fill_script(Path("-"), cell, 0, 1)).encode()).hexdigest()[:24]
    cached = CACHE / f"{cell}_{key}"
    files = sorted(cached.glob("*.gds")) if (cached / "done").is_file() else []
    if not files:
        wd = Path(wd) / "fill"
        shutil.rmtree(wd, ignore_errors=True)
        wd.mkdir(parents=True)
        procs = []
        for part in range(jobs):
            tcl = wd / f"fill_{part}.tcl"
            tcl.write_text(_fill_script(Path(nofill).resolve(), cell, part, jobs) + "\nquit -noprompt\n")
            log = open(wd / f"fill_{part}.out", "w")
            procs.append((subprocess.Popen(["magic", "-dnull", "-noconsole", "-rcfile", str(magic.rcfile()),
                                            str(tcl)], cwd=wd, stdout=log, stderr=subprocess.STDOUT), log))
        for p, log in procs:
            p.wait(timeout=3600)
            log.close()
        names = [m for part in range(jobs)
                 for m in re.findall(r"KUWEN_FILL_TILE (\S+)", (wd / f"fill_{part}.out").read_text())]
        if not names or any(not (wd / n).is_file() for n in names):
            raise RuntimeError(f"Magic wrote no fill for {cell}; see {wd}/fill_*.out")
        shutil.rmtree(cached, ignore_errors=True)
        cached.mkdir(parents=True)
        for n in names:
            shutil.move(str(wd / n), cached / n)
        (cached / "done").write_text("\n".join(names) + "\n")
        files = sorted(cached.glob("*.gds"))
    return files


def add_fill(nofill: Path, cell: str, out: Path, wd: Path, jobs: int | None = None) -> Path:
    """The layout with its fill: the fill tiles joined into one cell <cell>_fill (KLayout), added to
    Magic's own stream of the drawn layout and placed at (0, 0) in it (kuwen/layout/gds.py
    stream_edit: every record Magic wrote is kept)."""
    files = fill_gds(nofill, cell, wd, jobs)
    joined = Path(wd) / f"{cell}_fill.gds"
    gdsx.edit("join", joined, cell=f"{cell}_fill", dbu=gdsx.dbu_um(nofill), parts=",".join(str(f) for f in files))
    gdsx.stream_edit(nofill, out, cell, sref=f"{cell}_fill", append=joined)
    return Path(out)


def density(gds: Path, cell: str, wd: Path) -> dict:
    """{layer: covered fraction of the cell's bounding box}, drawn shapes and fill together (KLayout)."""
    d = gdsx.density(gds, cell, Path(wd) / "density.json")
    if set(d) != set(LAYERS):
        raise RuntimeError(f"no density for {set(LAYERS) - set(d)}; see {wd}")
    return d


def density_magic(gds: Path, cell: str, wd: Path) -> dict:
    """The same figure by Magic's `density` output style (`cif list cover` of fom_all ... m5_all)."""
    out = magic.run(f"""gds read {Path(gds).resolve()}
load {cell}
select top cell
flatten -nolabels {cell}_flat
load {cell}_flat
select top cell
cif ostyle density
foreach l {{{' '.join(f'{n}_all' for n in LAYERS)}}} {{ puts "KUWEN_COVER $l [cif list cover $l]" }}
""", wd, "density", timeout=1800)
    d = {m.group(1): float(m.group(2)) for m in re.finditer(r"KUWEN_COVER (\w+)_all (\S+)", out)}
    if set(d) != set(LAYERS):
        raise RuntimeError(f"Magic gave no density for {set(LAYERS) - set(d)}; see {wd / 'density.out'}")
    return d


def density_errors(d: dict) -> list:
    """The layers outside the kit's window, as 'm2 0.21 < 0.35'."""
    bad = []
    for k, (lo, hi) in LIMITS.items():
        if d[k] < lo:
            bad.append(f"{k} {d[k]:.3f} < {lo}")
        elif d[k] > hi:
            bad.append(f"{k} {d[k]:.3f} > {hi}")
    return bad
