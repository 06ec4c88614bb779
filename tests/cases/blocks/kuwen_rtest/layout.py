"""The test block's layout: the kit's resistor with its tap ring, pins on its terminals."""
from kuwen.layout import kit_devices, magic, rows
from kuwen.layout.lvs import RES, compare_round_trip

from . import generator

CELL = "kuwen_rtest"
PINS = generator.PORTS


def tcl():
    L = rows.Layout(CELL)
    yt, ring_y = kit_devices.place_resistor(L, "R0", generator.L, kit_devices.res_geometry(generator.W, generator.L),
                                            0, 0)
    for k, (net, y, layer) in enumerate((("A", yt, "metal1"), ("B", 0, "metal2"), ("VSS", ring_y, "metal1"))):
        L.tcl.append(f"box -30i {y - 30}i 30i {y + 30}i\nlabel {net} c {layer}\nport make\nport index {k + 1}")
    return rows.tcl(L)


def build(script=None, wd=None):
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist():
    return f".subckt {CELL} A B VSS\nXR0 A B VSS {RES} l={generator.L:g}\n.ends\n"


def check_round_trip(extracted):
    return compare_round_trip(extracted, [], [generator.L])
