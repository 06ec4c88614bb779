"""Density of a finished layout (a tile with its fill), as the kit checks it.

The fill itself is drawn by the tile's own Magic script (blocks/kuwen_tile/layout.py fill_tcl):
Magic's `wafflefill()` output style of the kit's tech file, the one the kit's
libs.tech/magic/generate_fill.py drives.

Density: Magic's `density` output style of the same tech file (the one the kit's check_density.py
uses) over the whole cell: `cif list cover` of fom_all ... m5_all, each the drawn layer with its
fill. Limits are the kit's whole-chip figures (libs.tech/magic/check_density.py: FOM 33-57 %, li and
metal1-4 35-60 %, metal5 45-76 %; poly has none there). The kit checks them over 700 x 700 um windows
of a chip; a tile smaller than one window is checked whole.
"""
import re
from pathlib import Path

from kuwen.layout import magic

LIMITS = {"fom": (0.33, 0.57), "li": (0.35, 0.60), "m1": (0.35, 0.60), "m2": (0.35, 0.60),
          "m3": (0.35, 0.60), "m4": (0.35, 0.60), "m5": (0.45, 0.76)}
LAYERS = ("fom", "poly", "li", "m1", "m2", "m3", "m4", "m5")


def density(gds: Path, cell: str, wd: Path) -> dict:
    """{layer: covered fraction of the cell's bounding box}, drawn shapes and fill together."""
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
