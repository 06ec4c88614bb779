"""kuwen_vcmref: the gain stage's common-mode reference string, pins VCM and VSS: the res_xhigh_po
(RV0) from VCM down to a 2 x 2 array of pnp_05v5 diodes (QV), whose emitters join on a metal2 ring.
The PTAT copy IVCM flows in at VCM (generator.py); sizes from params.yaml through the
gain stage's own Hdl21 module, so the layout and the schematic cannot disagree on them.
"""
from kuwen.layout import kit_devices as pt
from kuwen.layout import magic, rows
from kuwen.layout.lvs import PNP, RES, compare_round_trip

from . import generator as pga_gen

CELL = "kuwen_vcmref"
PINS = ("VCM", "VSS")


def parts():
    """(resistor (name, w, l, conns), pnp unit names, emitter net) of the VCM string in kuwen_pga."""
    m, _ = pga_gen.build()
    res, pnp = [], []
    for name, inst in m.instances.items():
        if not hasattr(inst.of, "module"):
            continue                                # XAMP, XBIAS: cells of their own
        model = inst.of.module.name
        conns = {k: v.name for k, v in inst.conns.items()}
        if "res_xhigh" in model and conns["r0"] == "vcm":
            res.append((name, round(float(inst.of.params.w), 3), round(float(inst.of.params.l), 3), conns))
        elif "pnp" in model:
            pnp.append((name, conns["e"]))
    if len(res) != 1 or len({e for _, e in pnp}) != 1 or res[0][3]["r1"] != pnp[0][1]:
        raise ValueError("the layout expects one resistor from vcm to the emitters of the VCM diodes")
    return res[0], [n for n, _ in pnp], pnp[0][1]


def layout():
    (rname, rw, rl, _), qnames, _ = parts()
    if rw != 0.35:
        raise ValueError(f"the kit's generator draws res_xhigh_po at w = 0.35 um only, not {rw}")
    L = rows.Layout(CELL)
    n, _ = pt.pnp_array(L, 0, 0, qnames)
    last = (n - 1) * pt.P
    rx = last + 796 + 700
    yb = pt.E                                       # bottom terminal level with the array's bottom line
    yt, ring_y = pt.place_resistor(L, rname, rl, pt.res_geometry(rw, rl), rx, yb)
    L.rect("metal2", last + pt.E, yb - 40, rx + 40, yb + 40)          # emitters to the bottom terminal
    # VSS: the array's strip and the resistor's tap ring meet on metal2 below the array
    vy = -500
    for x, y0 in ((60, 43), (rx, ring_y)):
        L.sq("via1", x, y0, rows.V1)
        L.sq("metal2", x, y0, 100)
        L.rect("metal2", x - 40, vy - 40, x + 40, y0 + 40)
    L.rect("metal2", 20, vy - 40, rx + 40, vy + 40)
    # pins on metal4: VSS below the array, VCM above the resistor's top terminal
    for net, x, y in (("VSS", 60, vy), ("VCM", rx, yt)):
        if net == "VCM":
            L.sq("via1", x, y, rows.V1)
            L.sq("metal2", x, y, 100)
        L.sq("via2", x, y, rows.V2)
        L.sq("metal3", x, y, 120)
        L.sq("via3", x, y, rows.V3)
        L.sq("metal4", x, y, 120)
        L.tcl.append(f"box {x - 40}i {y - 40}i {x + 40}i {y + 40}i\nlabel {net} c metal4\nport make\n"
                     f"port index {PINS.index(net) + 1}")
    return L


def tcl() -> str:
    return rows.tcl(layout())


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist() -> str:
    (rname, _, rl, _), qnames, _ = parts()
    L = [f".subckt {CELL} VCM VSS", f"X{rname} VCM vdio VSS {RES} l={rl:g}"]
    L += [f"X{q} VSS VSS vdio {PNP}" for q in qnames]
    return "\n".join(L + [".ends", ""])


def check_round_trip(extracted: str) -> list:
    (_, _, rl, _), qnames, _ = parts()
    return compare_round_trip(extracted, [len(qnames)], [rl])
