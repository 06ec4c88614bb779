"""kuwen_tile's planted faults, each a real edit of a copy of the built tile's GDS in
build/faults/ (the tile is built once, fill included, and each fault edits a copy of it by
KLayout, kuwen/layout/gds.py: rebuilding the filled tile per fault cost minutes each):

  - a gain bit's route opened between the logic and the stage: the via3 cuts that join stage 2's
    G5 pin stub to its G2_5 track removed (LVS must fail: the stage's MSB floats, the tile's pin
    G2_5 reaches nothing);
  - the analog and digital grounds shorted: a metal3 bar across the trunk column from the DVSS
    trunk to the VSS trunk, a via3 cut onto each (LVS must fail: the tile's pins DVSS and VSS
    become one net);
  - the fill cut: every metal2 fill shape (GDS 41/28) erased from the tile's fill cell (the kit's
    density window must fail: metal2 falls far below 35 %).

The two LVS faults edit the drawn tile without its fill (fill is wired to nothing, and LVS of the
unfilled tile is the same comparison), the fill fault the tile with its fill.
"""
from kuwen.faults import LayoutFault
from kuwen.layout import gds as gdsx, rows

from . import layout

_TILE = {}


def _built():
    """The tile built once per process (its fill reused from the cache while the drawn tile is
    unchanged), with the figures of its floor plan."""
    if not _TILE:
        L, fig, ports, insts = layout.layout()
        _TILE.update(layout.build(), fig=fig)
    return _TILE


def _um(*v):
    return [t * gdsx.UM for t in v]


def _gain_bit_open(wd):
    t = _built()
    x, y = t["fig"]["stubs"][("xs2", "G5")]
    h = rows.V3 // 2 + 10                     # the via3 contact and its cuts, nothing of a neighbour
    out = wd / f"{layout.CELL}.gds"
    n = gdsx.stream_edit(t["gds_nofill"], out, layout.CELL, erase=((70, 44), _um(x - h, y - h, x + h, y + h)))
    if n == 0:
        raise RuntimeError("no via3 cut at stage 2's G5 stub: the fault's target is gone")
    return out


def _grounds_shorted(wd):
    t = _built()
    a, b = t["fig"]["trunk_x"]["DVSS"], t["fig"]["trunk_x"]["VSS"]
    y = t["fig"]["top"] - 400
    boxes = [(70, 20, *_um(min(a, b) - 40, y - 40, max(a, b) + 40, y + 40)),   # metal3 bar
             (70, 44, *_um(a - 20, y - 20, a + 20, y + 20)),                    # a 0.2 um via3 cut on each trunk
             (70, 44, *_um(b - 20, y - 20, b + 20, y + 20))]
    out = wd / f"{layout.CELL}.gds"
    gdsx.stream_edit(t["gds_nofill"], out, layout.CELL, paint=boxes)
    return out


def _fill_cut(wd):
    t = _built()
    out = wd / f"{layout.CELL}.gds"
    gdsx.edit("erase", out, src=t["gds"], cell=f"{layout.CELL}_fill", layer="41/28")
    return out


def faults():
    return [
        LayoutFault("tile: gain bit opened between logic and stage (stage 2's G5 via3 removed)",
                    layout.CELL, "lvs", None, _gain_bit_open),
        LayoutFault("tile: analog and digital grounds shorted (metal3 bar DVSS-VSS)", layout.CELL, "lvs",
                    None, _grounds_shorted),
        LayoutFault("tile: metal2 fill cut (density)", layout.CELL, "density", None, _fill_cut),
    ]
