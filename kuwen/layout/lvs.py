"""LVS: extract the written GDS with Magic, compare with the schematic netlist in netgen with the
kit's setup (pins and device sizes). Passes only on "Circuits match uniquely." with no property
errors: netgen exits 0 either way, so its report is parsed."""
import re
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
extract no capacitance
extract no coupling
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


def run(gds: Path, cell: str, schematic_text: str, tag=None, compare_with=None) -> dict:
    """compare_with: a cell's own netgen comparison (layout netlist, workdir) -> result, for a cell
    whose reference is more than one SPICE file (kuwen_tile: its logic macro's Verilog)."""
    wd = LVS / (tag or cell)
    wd.mkdir(parents=True, exist_ok=True)
    schem = wd / f"{cell}.schematic.spice"
    schem.write_text(schematic_text)
    ext = extract(gds, cell, wd)
    res = compare_with(ext, wd) if compare_with else compare(ext, schem, cell, wd)
    res["extracted"] = str(ext)
    (LVS / f"{tag or cell}.txt").write_text(
        f"{cell}: {'match' if res['match'] else 'NO MATCH'} (unique: {res['unique']}, property errors: "
        f"{res['property_errors']}); report {res['report']}\n")
    return res


# Kit devices that netgen compares only as black boxes (pins, no sizes), as the kit's generators
# draw and Magic extracts them: the round trip below counts and sizes them instead.
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
RES = "sky130_fd_pr__res_xhigh_po_0p35"


def round_trip(extracted: str) -> dict:
    """What the written GDS, read back and extracted by Magic, holds of the devices netgen compares
    only as kit black boxes (pins, no sizes): the pnp units on each emitter net and the resistor's
    drawn length. Compared with the schematic's by `check_round_trip`."""
    pnps = {}
    for em in re.findall(r"^X\S+ \S+ \S+ (\S+) sky130_fd_pr__rf_pnp_05v5_W0p68L0p68", extracted, re.M):
        pnps[em] = pnps.get(em, 0) + 1
    res = [float(v) for v in re.findall(rf"^X\S+ \S+ \S+ \S+ {RES} l=(\S+)", extracted, re.M)]
    return {"pnp_units": sorted(pnps.values()), "res_l": res}


def compare_round_trip(extracted: str, pnp_units, res_l) -> list:
    """Differences between what the extraction holds and the schematic's pnp units per emitter net
    and resistor lengths (empty when every one came back as the same device with the same size)."""
    want = {"pnp_units": sorted(pnp_units), "res_l": sorted(float(x) for x in res_l)}
    got = round_trip(extracted)
    got["res_l"] = sorted(got["res_l"])
    return [f"{k}: schematic {want[k]}, layout {got[k]}" for k in want if want[k] != got[k]]
