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


def run(gds: Path, cell: str, tag=None, density=False, magic_gds: Path | None = None) -> dict:
    """Magic's drc(full) and the kit's KLayout deck side by side (two processes, two cores).

    density: also the kit's density window on every layer (a finished tile with its fill,
    kuwen/layout/fill.py); a layer outside it counts as a DRC error. With density the figure is
    taken by KLayout and, when Magic checks the same GDS (the full form), by Magic's density
    style too; both must be inside the window.
    magic_gds: the GDS Magic checks, when not `gds` (the tile's CI form: Magic on the drawn tile
    without its fill, KLayout and the density on the tile with it; `make drc` checks the filled
    tile on both decks)."""
    from concurrent.futures import ThreadPoolExecutor
    mgds = magic_gds or gds
    with ThreadPoolExecutor(2) as ex:
        fm = ex.submit(magic_drc, mgds, cell, tag)
        fk = ex.submit(klayout_drc, gds, cell, tag)
        nm, wm = fm.result()
        nk, wk = fk.result()
    res = {"cell": cell, "magic": nm, "klayout": nk, "magic_why": wm, "klayout_why": wk,
           "magic_gds": str(mgds), "clean": nm == 0 and nk == 0}
    dtext = ""
    if density:
        from kuwen.layout import fill
        d = fill.density(gds, cell, DRC / (tag or cell) / "density")
        bad = fill.density_errors(d)
        dtext = ("density (kit window, KLayout): " + ", ".join(f"{k} {v:.3f}" for k, v in d.items())
                 + ("; outside: " + "; ".join(bad) if bad else "; every layer inside") + "\n")
        if magic_gds is None:
            dm = fill.density_magic(gds, cell, DRC / (tag or cell) / "density_magic")
            badm = fill.density_errors(dm)
            # the spec's density rows are Magic's density style: its figures are the ones kept
            res["density_klayout"], d = d, dm
            bad = bad + [f"magic: {b}" for b in badm]
            dtext += ("density (Magic's density style): " + ", ".join(f"{k} {v:.3f}" for k, v in dm.items())
                      + ("; outside: " + "; ".join(badm) if badm else "; every layer inside") + "\n")
        res.update(density=d, density_errors=bad, clean=res["clean"] and not bad)
    (DRC / f"{tag or cell}.txt").write_text(
        f"{cell}: magic drc(full) {nm} errors ({Path(mgds).name}), klayout sky130A_mr.drc (feol, beol) "
        f"{nk} errors ({Path(gds).name})\n" + dtext
        + (f"magic:\n{wm}\n" if wm else "") + (f"klayout:\n{wk}\n" if wk else ""))
    return res
