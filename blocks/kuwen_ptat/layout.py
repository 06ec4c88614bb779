"""kuwen_ptat layout: the gain stage's PTAT bias, every device and size from the same Hdl21 module as
the schematic (generator.py, params.yaml beside this file).

Floor plan: the MOS devices in three rows (kuwen/layout/rows.py): NMOS core and start-up | PMOS
mirror and its copies | the start-up's long pull-up stack; right of the trunks, above the rows:

  - the 1 : 8 pnp_05v5 pair as a 3 x 3 common-centroid array, Q1 in the centre and Q2's eight units
    around it, so a gradient of VBE across the array cancels to first order in delta-VBE (the PTAT
    current is VT ln 8 / R: a 1 mV error in delta-VBE is 2 % of the current). Neighbours' collector
    (substrate) taps are joined across the gaps between units; each base is tied to its collector on
    local interconnect,
    the emitters run on metal2 (Q2) and metal3 (Q1, out of the centre).
  - the res_xhigh_po resistor (the kit's w = 0.35 um device) with its substrate tap ring.

Both come from the kit's generators: the pnp from `sky130_fd_pr__pnp_05v5_W0p68L0p68` (which
places the kit's drawn device; there is no parameterised pnp), the resistor from
`sky130_fd_pr__res_xhigh_po_0p35`. Their nets reach the trunks on metal3 bars above the rows' top,
where no channel track runs.
"""
import io
import re

import hdl21 as h

from kuwen.layout import magic, rows
from kuwen.layout.kit_devices import E, P, place_resistor, pnp_array, res_geometry
from kuwen.layout.lvs import RES, compare_round_trip

from . import generator as ptat_gen

CELL = "kuwen_ptat"
PINS = ("VDD", "VSS", "IOUT", "IVCM")
RULES = dict(pair=False, pnp=("e1", "e2"))   # the rule script: Q1 and Q2 common-centroid
PEX = True                     # extracted with R and C for its own post-layout benches


def module():
    return ptat_gen.ptat(ptat_gen.load_params())


def devices_of(m):
    """MOS units, the resistor (w, l) and the pnp emitter nets, from the Hdl21 module."""
    mos, res, pnp = {}, None, []
    for name, inst in m.instances.items():
        model = inst.of.module.name.replace("sky130_fd_pr__", "")
        conns = {k: v.name for k, v in inst.conns.items()}
        p = inst.of.params
        if model.startswith("pnp"):
            pnp.append((name, conns["e"]))
        elif model.startswith("res_xhigh"):
            res = (name, round(float(p.w), 3), round(float(p.l), 3), conns)
        else:
            mos[name] = [rows.Unit(f"{name}_{k}" if int(p.m) > 1 else name, model, round(float(p.w), 3),
                                   round(float(p.l), 3), conns) for k in range(int(p.m))]
    return mos, res, pnp


def floorplan(mos):
    stack = sorted((n for n in mos if n.startswith("MS1_")), key=lambda n: int(n.split("_")[1]))
    plan = [rows.Row(mos["MN1"] + mos["MN2"] + mos["MS2"] + mos["MS3"]),
            rows.Row(mos["MP1"] + mos["MP2"] + mos["MP3"] + mos["MP4"]),
            rows.Row([u for n in stack for u in mos[n]])]
    used = {u.name for r in plan for u in r.units}
    left = {u.name for us in mos.values() for u in us} - used
    if left:
        raise ValueError(f"floor plan has no place for {sorted(left)}")
    return plan


def _pnp_array(L, ax, ay, pnp):
    """The PTAT's 3 x 3 array, Q1 in the centre. Returns the centre emitter's position."""
    q1 = [n for n, e in pnp if e == "e1"]
    q2 = [n for n, e in pnp if e == "e2"]
    if len(q1) != 1 or len(q2) != 8:
        raise ValueError(f"the common-centroid array wants 1 + 8 pnp units, the schematic has {len(q1)} + {len(q2)}")
    return pnp_array(L, ax, ay, q2, q1[0])[1]


def layout(m=None):
    m = m or module()
    if tuple(m.ports) != PINS:
        raise ValueError(f"kuwen_ptat pins {tuple(m.ports)}, the layout expects {PINS}")
    mos, (rname, rw, rl, rconn), pnp = devices_of(m)
    if rw != 0.35:
        raise ValueError(f"the kit's generator draws res_xhigh_po at w = 0.35 um only, not {rw}")
    rgeom = res_geometry(rw, rl)
    top_net, bot_net = rconn["r0"], rconn["r1"]          # rtop (MN2's source), e2 (Q2's emitters)

    def extra(L, x0, y_top, tx, span):
        ax = x0
        ay = y_top + 1300
        cx, cy = _pnp_array(L, ax, ay, pnp)
        # the resistor right of the array, its bottom terminal level with the array's bottom e2 line
        rx = ax + 3 * P + 900
        yb = ay + E
        yt, ring_y = place_resistor(L, rname, rl, rgeom, rx, yb)
        L.rect("metal2", ax + 2 * P + E, yb - 40, rx + 40, yb + 40)          # e2
        bars = {"VSS": ay - 400, "e1": ay - 580, top_net: ay - 760}
        # VSS: array strip and resistor ring down on metal2 to the VSS bar
        for x, y0 in ((ax + 60, ay + 43), (rx, ring_y)):
            L.sq("via1", x, y0, rows.V1)
            L.sq("metal2", x, y0, 100)
            L.rect("metal2", x - 40, bars["VSS"] - 40, x + 40, y0 + 40)
            L.sq("via2", x, bars["VSS"], rows.V2)
        # e1: out of the array's centre on metal3, down on metal4
        xe = ax + 3 * P + 300
        L.tcl.append("# e1 exit")
        L.rect("metal3", cx - 40, cy - 40, xe + 40, cy + 40)
        L.sq("via3", xe, cy, rows.V3)
        L.rect("metal4", xe - 40, bars["e1"] - 40, xe + 40, cy + 40)
        L.sq("via3", xe, bars["e1"], rows.V3)
        # rtop: top terminal up to metal4, down right of the resistor to its bar
        xr = rx + 500
        for v, size in (("via1", rows.V1), ("via2", rows.V2)):
            L.sq(v, rx, yt, size)
        L.sq("metal2", rx, yt, 100)
        L.rect("metal3", rx - 40, yt - 40, xr + 40, yt + 40)
        L.sq("via3", xr, yt, rows.V3)
        L.rect("metal4", xr - 40, bars[top_net] - 40, xr + 40, yt + 40)
        L.sq("via3", xr, bars[top_net], rows.V3)
        ends = {"VSS": rx, "e1": xe, top_net: xr}
        L.tcl.append(f"box {rx - 40}i {yb - 40}i {rx + 40}i {yb + 40}i\nlabel {bot_net} c metal2")
        for n, y in bars.items():
            L.rect("metal3", tx[n] - 40, y - 40, ends[n] + 40, y + 40)
            L.sq("via3", tx[n], y, rows.V3)
            s = span[n]
            s[0], s[1] = min(s[0], y), max(s[1], y)

    return rows.build(CELL, floorplan(mos), list(PINS), cap=extra, trunks=("e1", top_net), label_nets=True)


def tcl() -> str:
    return rows.tcl(layout())


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist() -> str:
    """The PTAT's own Hdl21 netlist, with the resistor named as the device the kit's generator draws
    and Magic extracts (res_xhigh_po_0p35: in the combined model library it is the generic
    res_xhigh_po at w = 0.35 um, the one the benches simulate)."""
    buf = io.StringIO()
    h.netlist(module(), buf, fmt="spice")
    text = buf.getvalue()
    text, n = re.subn(r"sky130_fd_pr__res_xhigh_po\n\+ w='0\.35' ", f"{RES}\n+ ", text)
    if n != 1:
        raise RuntimeError("expected one w = 0.35 um res_xhigh_po in the PTAT netlist")
    return text


def check_round_trip(extracted: str) -> list:
    _, (_, _, rl, _), pnp = devices_of(module())
    return compare_round_trip(extracted, [sum(1 for _, e in pnp if e == n) for n in {e for _, e in pnp}], [rl])
