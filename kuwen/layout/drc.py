"""DRC of a written GDS on both decks: Magic's full rule style and the kit's KLayout runset
(sky130A_mr.drc with feol and beol on; without them it checks nothing). Zero on both passes."""
import re
import subprocess
import xml.etree.ElementTree as ET
from pathlib import Path

from kuwen import BUILD, pdk
from kuwen.layout import magic

DRC = BUILD / "drc"


def magic_drc(gds: Path, cell: str, tag=None) -> tuple[int, str]:
    wd = DRC / (tag or cell) / "magic"
    out = magic.run(f"""gds read {Path(gds).resolve()}
load {cell}
select top cell
drc style drc(full)
drc check
drc catchup
set n [drc list count total]
puts "KUWEN_DRC_COUNT $n"
foreach {{why boxes}} [drc listall why] {{ puts "KUWEN_DRC_WHY [llength $boxes] $why" }}
""", wd, "drc")
    m = re.search(r"KUWEN_DRC_COUNT (\d+)", out)
    if not m:
        raise RuntimeError(f"Magic DRC gave no count; see {wd / 'drc.out'}")
    why = "\n".join(l[len("KUWEN_DRC_WHY "):] for l in out.splitlines() if l.startswith("KUWEN_DRC_WHY"))
    return int(m.group(1)), why


def klayout_drc(gds: Path, cell: str, tag=None) -> tuple[int, str]:
    pdk.check_tools(("klayout",))
    wd = DRC / (tag or cell) / "klayout"
    wd.mkdir(parents=True, exist_ok=True)
    rep = wd / "drc.lyrdb"
    deck = pdk.pdk_root() / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"
    p = subprocess.run(["klayout", "-b", "-r", str(deck), "-rd", f"input={Path(gds).resolve()}",
                        "-rd", f"topcell={cell}", "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1",
                        "-rd", "thr=1"], cwd=wd, capture_output=True, text=True, timeout=1800)
    (wd / "drc.out").write_text(p.stdout + p.stderr)
    if p.returncode != 0 or not rep.is_file():
        raise RuntimeError(f"KLayout DRC did not run (exit {p.returncode}); see {wd / 'drc.out'}")
    root = ET.parse(rep).getroot()
    items = root.findall("./items/item")
    cats = {}
    for it in items:
        c = it.findtext("category", "").strip("'")
        cats[c] = cats.get(c, 0) + 1
    return len(items), "\n".join(f"{n} {c}" for c, n in sorted(cats.items()))


def run(gds: Path, cell: str, tag=None, density=False) -> dict:
    """density: also the kit's density window on every layer (a finished tile with its fill,
    kuwen/layout/fill.py); a layer outside it counts as a DRC error."""
    nm, wm = magic_drc(gds, cell, tag)
    nk, wk = klayout_drc(gds, cell, tag)
    res = {"cell": cell, "magic": nm, "klayout": nk, "magic_why": wm, "klayout_why": wk,
           "clean": nm == 0 and nk == 0}
    dtext = ""
    if density:
        from kuwen.layout import fill
        d = fill.density(gds, cell, DRC / (tag or cell) / "density")
        bad = fill.density_errors(d)
        res.update(density=d, density_errors=bad, clean=res["clean"] and not bad)
        dtext = ("density (kit window): " + ", ".join(f"{k} {v:.3f}" for k, v in d.items())
                 + ("; outside: " + "; ".join(bad) if bad else "; every layer inside") + "\n")
    (DRC / f"{tag or cell}.txt").write_text(
        f"{cell}: magic drc(full) {nm} errors, klayout sky130A_mr.drc (feol, beol) {nk} errors\n" + dtext
        + (f"magic:\n{wm}\n" if wm else "") + (f"klayout:\n{wk}\n" if wk else ""))
    return res
