"""R+C extraction of the written GDS (`make pex`): Magic reads the GDS back, flattens it (so wiring
resistance and coupling are extracted across the device cells' edges), extracts with resistance,
runs extresist, and writes build/pex/<cell>.rcx.spice with the schematic's subcircuit name and pin
order (the ports' indices are set by the generator in schematic order). cthresh and rthresh 0:
every coupling capacitor and every resistor is kept."""
import re
from pathlib import Path

from kuwen import BUILD
from kuwen.layout import magic

PEX = BUILD / "pex"


def run(gds: Path, cell: str, pins: list, tag=None) -> dict:
    wd = PEX / (tag or cell) / "work"
    wd.mkdir(parents=True, exist_ok=True)
    for f in list(wd.glob("*.ext")) + list(wd.glob("*.sim")) + list(wd.glob("*.nodes")):
        f.unlink()
    out = PEX / f"{tag or cell}.rcx.spice"
    magic.run(f"""gds read {Path(gds).resolve()}
load {cell}
cellname rename {cell} {cell}_hier
select top cell
flatten {cell}
load {cell}
select top cell
extract no all
extract do resistance
extract do capacitance
extract do coupling
extract all
ext2sim labels on
ext2sim
extresist tolerance 10
extresist all
ext2spice lvs
ext2spice cthresh 0
ext2spice rthresh 0
ext2spice extresist on
ext2spice -o {out.resolve()}
""", wd, "pex")
    if not out.is_file():
        raise RuntimeError(f"Magic wrote no {out}; see {wd / 'pex.out'}")
    text = out.read_text()
    m = re.search(rf"^\.subckt {cell} (.*)$", text, re.M)
    got = m.group(1).split() if m else []
    if got != list(pins):
        raise RuntimeError(f"{out}: subcircuit {cell} has pins {got}, the schematic {list(pins)}")
    n_r = len(re.findall(r"^R", text, re.M))
    n_c = len(re.findall(r"^C", text, re.M))
    return {"cell": cell, "netlist": out, "resistors": n_r, "capacitors": n_c}
