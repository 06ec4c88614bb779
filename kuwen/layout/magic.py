"""Run Magic in batch with the kit's rc file; every script is written to the build tree first."""
import subprocess
from pathlib import Path

from kuwen import BUILD, pdk

LAYOUT = BUILD / "layout"


def rcfile() -> Path:
    return pdk.pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"


def run(script: str, workdir: Path, name: str, timeout=900) -> str:
    """Write `script` to workdir/name.tcl, run it, return stdout+stderr (also saved as name.out)."""
    pdk.check_tools(("magic",))
    workdir.mkdir(parents=True, exist_ok=True)
    # `load <cell>` would read a .mag left by an earlier run and draw on top of it: start clean
    for f in workdir.glob("*.mag"):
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
