"""kuwen_tile's planted faults, each a real edit of the tile's generated Magic script, built into a
copy in build/faults/:

  - a gain bit's route opened between the logic and the stage: the via3 that joins stage 2's G5
    pin stub to its G2_5 track removed (LVS must fail: the stage's MSB floats, the tile's pin G2_5
    reaches nothing);
  - the analog and digital grounds shorted: a metal3 bar across the trunk column from DVSS to VSS
    (LVS must fail: the tile's pins DVSS and VSS become one net);
  - the fill cut: the metal2 fill erased from the tile's fill cell (the kit's density window
    must fail: metal2 falls far below 35 %).

The two LVS faults are built without fill (fill is not wired and LVS ignores it), the fill fault
with it.
"""
from kuwen.faults import LayoutFault, edit
from kuwen.layout import rows

from . import layout


def _gain_bit_open():
    L, fig, ports, insts = layout.layout()
    text = layout.tcl(fill=False)
    x, y = fig["stubs"][("xs2", "G5")]
    h = rows.V3 // 2
    return edit(text, f"box {x - h}i {y - h}i {x + h}i {y + h}i\npaint via3\n", "")


def _grounds_shorted():
    L, fig, ports, insts = layout.layout()
    text = layout.tcl(fill=False)
    a, b = fig["trunk_x"]["DVSS"], fig["trunk_x"]["VSS"]
    y = fig["top"] - 400
    bar = (f"box {min(a, b) - 40}i {y - 40}i {max(a, b) + 40}i {y + 40}i\npaint metal3\n"
           f"box {a - 32}i {y - 32}i {a + 32}i {y + 32}i\npaint via3\n"
           f"box {b - 32}i {y - 32}i {b + 32}i {y + 32}i\npaint via3\n")
    return edit(text, "select top cell\nwriteall force", bar + "select top cell\nwriteall force")


def _fill_cut():
    text = layout.tcl(fill=True)
    # fill types are locked in the kit's tech file: unlocked first, as the kit's generate_fill.py does
    cut = (f"load {layout.CELL}_fill\nselect top cell\ntech unlock *\nerase m2fill\nload {layout.CELL}\n")
    return edit(text, "# fill placed\n", "# fill placed\n" + cut)


def faults():
    return [
        LayoutFault("tile: gain bit opened between logic and stage (stage 2's G5 via3 removed)",
                    layout.CELL, "lvs", _gain_bit_open),
        LayoutFault("tile: analog and digital grounds shorted (metal3 bar DVSS-VSS)", layout.CELL, "lvs",
                    _grounds_shorted),
        LayoutFault("tile: metal2 fill cut (density)", layout.CELL, "density", _fill_cut),
    ]
