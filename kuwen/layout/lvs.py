"""LVS: extract the written GDS with Magic, compare with the schematic netlist in netgen with the
kit's setup (pins and device sizes). Passes only on "Circuits match uniquely." with no property
errors: netgen exits 0 either way, so its report is parsed."""
import subprocess
from pathlib import Path

from kuwen import BUILD, pdk
from kuwen.layout import magic

LVS = BUILD / "lvs"


def extract(gds: Path, cell: str, wd: Path) -> Path:
    out = wd / f"{cell}.lvs.spice"
    magic.run(f"""gds read {Path(gds).resolve()}
load {cell}
select top cell
extract path {wd}
extract all
ext2spice lvs
ext2spice -p {wd} -o {out}
""", wd, "extract")
    if not out.is_file():
        raise RuntimeError(f"Magic wrote no {out}; see {wd / 'extract.out'}")
    return out


def compare(layout_net: Path, schem_net: Path, cell: str, wd: Path) -> dict:
    pdk.check_tools(("netgen",))
    setup = pdk.pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    rep = wd / "lvs.report"
    p = subprocess.run(["netgen", "-batch", "lvs", f"{layout_net} {cell}", f"{schem_net} {cell}",
                        str(setup), str(rep)], cwd=wd, capture_output=True, text=True, timeout=1800)
    (wd / "netgen.out").write_text(p.stdout + p.stderr)
    text = rep.read_text() if rep.is_file() else ""
    unique = "Circuits match uniquely." in text
    prop = "Property errors were found." in text
    return {"cell": cell, "match": unique and not prop, "unique": unique, "property_errors": prop,
            "report": str(rep)}


def run(gds: Path, cell: str, schematic_text: str, tag=None) -> dict:
    wd = LVS / (tag or cell)
    wd.mkdir(parents=True, exist_ok=True)
    schem = wd / f"{cell}.schematic.spice"
    schem.write_text(schematic_text)
    ext = extract(gds, cell, wd)
    res = compare(ext, schem, cell, wd)
    res["extracted"] = str(ext)
    (LVS / f"{tag or cell}.txt").write_text(
        f"{cell}: {'match' if res['match'] else 'NO MATCH'} (unique: {res['unique']}, property errors: "
        f"{res['property_errors']}); report {res['report']}\n")
    return res
