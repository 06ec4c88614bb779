"""The PTAT's planted layout faults: a resistor drawn longer (only the round trip sees its size:
netgen compares the kit's resistor as a black box) and Q1's emitter shorted to Q2's (LVS)."""
import re

from kuwen.faults import LayoutFault, edit

from . import layout


def faults():
    ptat = layout.tcl()
    rl = re.search(rf"gencell sky130::{layout.RES} \S+ l (\S+) ", ptat)
    e1 = re.search(r"# e1 exit\nbox (\d+)i (\d+)i", ptat)
    ex, ey = int(e1.group(1)) + 40, int(e1.group(2)) + 40
    c = layout.CELL
    return [
        LayoutFault("ptat: res_xhigh_po drawn 2 um longer", c, "round-trip",
                    lambda: edit(ptat, rl.group(0), rl.group(0).replace(f" l {rl.group(1)} ",
                                                                        f" l {float(rl.group(1)) + 2:g} "))),
        LayoutFault("ptat: Q1's emitter shorted to Q2's (metal2 from the centre unit to the array's e2 line)", c,
                    "lvs", lambda: edit(ptat, "select top cell\nwriteall",
                                        f"box {ex - layout.P}i {ey - 40}i {ex}i {ey + 40}i\npaint metal2\n"
                                        "select top cell\nwriteall")),
    ]
