"""LEF abstracts of every laid-out cell, written by Magic (`lef write`) from the GDS the layout flow
signs off (build/layout/<cell>/<cell>.gds, built first if absent).

`lef write -hide -pinonly`: each pin is the port the layout draws (its label's rectangle, on the
label's metal, where the generator puts it); the rest of every layer the cell uses is one
obstruction, with the pins cut out. The abstract is checked by `check()`, which reads it back with
KLayout's LEF reader ($PYTHON_EXE has the klayout module) and compares size and pins with the GDS.
"""
import json
import os
import subprocess
from pathlib import Path

from kuwen import BUILD, ROOT, block as registry, write_atomic
from kuwen.layout import magic

LEF_DIR = ROOT / "views" / "lef"
WORK = BUILD / "views" / "lef"
READER = Path(__file__).with_name("lef_read.py")
GRID_TOL = 2 * 0.005 + 1e-6      # um


def cells() -> dict:
    """Every laid-out cell placed on its own: each block's cell, and a cell the block's netlist holds
    beside it that the block's own cell does not use (kuwen_comp's kuwen_compref, the thresholds
    the tile places once): {cell: layout module}."""
    from kuwen.views import spice
    out = {}
    for b in registry.all_blocks():
        if b.top_cell is None:
            continue
        out[b.name] = b.top_cell
        others = [m for m in b.layouts if m.CELL != b.name]
        if not others:
            continue
        subs = spice.parse(Path(b.netlist()).read_text())
        used, todo = set(), [b.name]
        while todo:
            for i in subs[todo.pop()].insts:
                if i.model in subs and i.model not in used:
                    used.add(i.model)
                    todo.append(i.model)
        out.update({m.CELL: m for m in others if m.CELL in subs and m.CELL not in used})
    return out


def pins_of(cell: str) -> list:
    """The cell's pins: a block's spec pins, or the layout module's (its subcircuit's ports)."""
    if cell in registry.names():
        return list(registry.get(cell).spec()["pins"])
    return list(registry.layout_cells()[cell][1].PINS)


def gds_of(cell: str) -> Path:
    """The cell's GDS as Magic wrote it: for a cell with fill (kuwen_tile) the drawn cell without
    it (Magic reads the stream with the fill cell joined in with the tile's metal3 track labels as
    extra ports)."""
    for gds in (magic.LAYOUT / cell / f"{cell}_nofill.gds", magic.LAYOUT / cell / f"{cell}.gds"):
        if gds.is_file():
            return gds
    b = registry.layout_cells()[cell][1].build()
    return b.get("gds_nofill", b["gds"])


def generate(cell: str) -> Path:
    gds = gds_of(cell)
    wd = WORK / cell
    out = wd / f"{cell}.lef"
    out.unlink(missing_ok=True)
    log = magic.run(f"gds read {gds.resolve()}\nload {cell}\nselect top cell\n"
                    f"lef write {out} -hide -pinonly\n", wd, "lef")
    if not out.is_file():
        raise RuntimeError(f"Magic wrote no {out}:\n{log[-1500:]}")
    return write_atomic(LEF_DIR / f"{cell}.lef", out.read_text())


def read(path: Path, gds: Path | None = None) -> dict:
    """KLayout's reading of the LEF (and of the GDS, for comparison)."""
    py = os.environ.get("PYTHON_EXE", "python3")
    args = [py, str(READER), str(path)] + ([str(gds)] if gds else [])
    p = subprocess.run(args, capture_output=True, text=True, timeout=300)
    if p.returncode:
        raise RuntimeError(f"KLayout could not read {path}:\n{p.stderr[-1500:]}")
    return json.loads(p.stdout)


def check(cell: str) -> dict:
    """Size of the abstract against the GDS bounding box; every spec pin present once, on the metal
    of the layout's port label and over the label's point (relative to the cell's lower-left)."""
    doc = read(LEF_DIR / f"{cell}.lef", gds_of(cell))
    lef, gds = doc["lef"], doc["gds"]
    problems = []
    lw, lh = lef["bbox"][2] - lef["bbox"][0], lef["bbox"][3] - lef["bbox"][1]
    gw, gh = gds["bbox"][2] - gds["bbox"][0], gds["bbox"][3] - gds["bbox"][1]
    # Magic's nwell edge lies one 5 nm grid step outside the one its GDS output style writes (the
    # well is a derived layer there): the outline may differ by one grid step on each side
    if abs(lw - gw) > GRID_TOL or abs(lh - gh) > GRID_TOL:
        problems.append(f"size: LEF {lw:.3f} x {lh:.3f}, GDS {gw:.3f} x {gh:.3f} um")
    spec_pins = pins_of(cell)
    for p in spec_pins:
        rects = lef["pins"].get(p, [])
        labels = gds["labels"].get(p, [])
        if not rects:
            problems.append(f"pin {p}: not in the LEF")
            continue
        if not labels:
            problems.append(f"pin {p}: no port label in the GDS")
            continue
        for layer, x, y in labels:
            rx, ry = x - gds["bbox"][0], y - gds["bbox"][1]
            lx0, ly0 = lef["bbox"][0], lef["bbox"][1]
            hit = [r for r in rects if r[0] == layer
                   and r[1] - lx0 - 1e-3 <= rx <= r[3] - lx0 + 1e-3
                   and r[2] - ly0 - 1e-3 <= ry <= r[4] - ly0 + 1e-3]
            if not hit:
                problems.append(f"pin {p}: GDS label on {layer} at ({x:.3f}, {y:.3f}) is on no LEF pin shape {rects}")
    extra = sorted(set(lef["pins"]) - set(spec_pins))
    if extra:
        problems.append(f"LEF pins not in the spec: {extra}")
    return {"cell": cell, "size_um": (round(lw, 3), round(lh, 3)), "area_mm2": lw * lh * 1e-6,
            "pins": {p: lef["pins"].get(p, []) for p in spec_pins}, "obs_layers": lef["obs_layers"],
            "problems": problems, "ok": not problems}


def size_of(cell: str):
    """(width, height) in um from the committed LEF's SIZE line, or None."""
    f = LEF_DIR / f"{cell}.lef"
    if not f.is_file():
        return None
    import re
    m = re.search(r"SIZE (\S+) BY (\S+) ;", f.read_text())
    return (float(m.group(1)), float(m.group(2))) if m else None


def pin_layers(cell: str) -> dict:
    """{pin: metal} from the committed LEF (the layer of each pin's first port shape)."""
    import re
    f = LEF_DIR / f"{cell}.lef"
    if not f.is_file():
        return {}
    out = {}
    for m in re.finditer(r"^\s*PIN (\S+)\n(?:(?!\s*END \1).*\n)*?\s*LAYER (\S+) ;", f.read_text(), re.M):
        out.setdefault(m.group(1), m.group(2))
    return out
