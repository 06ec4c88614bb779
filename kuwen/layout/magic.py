"""Run Magic in batch with the kit's rc file; every script is written to the build tree first."""
import re
import subprocess
from pathlib import Path

from kuwen import BUILD, pdk

LAYOUT = BUILD / "layout"


def rcfile() -> Path:
    return pdk.pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def run(script: str, workdir: Path, name: str, timeout=900, clean=True) -> str:
    """Write `script` to workdir/name.tcl, run it, return stdout+stderr (also saved as name.out)."""
    pdk.check_tools(("magic",))
    workdir.mkdir(parents=True, exist_ok=True)
    # `load <cell>` would read a .mag left by an earlier run and draw on top of it: start clean
    for f in workdir.glob("*.mag") if clean else ():
        f.unlink()
    tcl = workdir / f"{name}.tcl"
    tcl.write_text(script + "\nquit -noprompt\n")
    p = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl)],
                       cwd=workdir, capture_output=True, text=True, timeout=timeout)
    out = p.stdout + p.stderr
    (workdir / f"{name}.out").write_text(out)
    return out


def build_cell(cell: str, script: str, wd: Path | None = None) -> dict:
    """Run a generator's script for `cell` in wd (default build/layout/<cell>/); the GDS it writes."""
    wd = wd or LAYOUT / cell
    out = run(script, wd, cell)
    gds = wd / f"{cell}.gds"
    if not gds.is_file():
        raise RuntimeError(f"Magic wrote no {gds}; see {wd / (cell + '.out')}\n{out[-2000:]}")
    return {"cell": cell, "gds": gds}


def cell_info(cell: str, wd: Path | None = None) -> dict:
    """Bounding box and port labels of a cell already built in wd (default build/layout/<cell>/),
    read back by Magic from the written .mag: {"bbox": (x0, y0, x1, y1), "pins": {name: (x0, y0,
    x1, y1, layer)}}, internal units. A parent generator places the cell and routes to its pins
    with these figures, so it never assumes where a child's pin lies."""
    wd = wd or LAYOUT / cell
    out = run(f"load {cell}\nselect top cell\nputs \"KUWEN_BBOX [box values]\"\n", wd, "info", clean=False)
    bb = re.search(r"KUWEN_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out)
    if not bb:
        raise RuntimeError(f"Magic gave no bounding box for {cell}; see {wd / 'info.out'}")
    # ports as the .mag lists them: a label line followed by its `port` line
    text = (wd / f"{cell}.mag").read_text()
    pins = {}
    for m in re.finditer(r"^[rf]label (\S+) (?:\S+ )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .*? (\S+)\nport ", text, re.M):
        pins[m.group(6)] = tuple(int(m.group(i)) for i in range(2, 6)) + (m.group(1),)
    return {"bbox": tuple(int(v) for v in bb.groups()), "pins": pins}
