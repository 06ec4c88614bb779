"""kuwen_ptat layout: the gain stage's PTAT bias, every device and size from the same Hdl21 module as
the schematic (kuwen/gen/pga.py `ptat`, params/kuwen_pga.yaml).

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
import math
import re

import hdl21 as h

from kuwen.gen import pga as pga_gen
from kuwen.layout import magic, rows

CELL = "kuwen_ptat"
PINS = ("VDD", "VSS", "IOUT", "IVCM")
PNP = "sky130_fd_pr__pnp_05v5_W0p68L0p68"
RES = "sky130_fd_pr__res_xhigh_po_0p35"
P = 800                       # pnp pitch: the drawn cell is 3.98 um, leaving 0.28 um between
                              # neighbours' collector taps (diff/tap spacing 0.27 um)
E = 398                       # emitter contact at the cell's centre
RES_PROBE = magic.LAYOUT / "probe_res"


def module():
    return pga_gen.ptat(pga_gen.load_params()["ptat"])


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


def res_geometry(w, l):
    """(FIXED_BBOX, top terminal metal1 rect) of the kit's resistor at this size, read from the .mag
    its generator writes (terminals are symmetric about the centre)."""
    RES_PROBE.mkdir(parents=True, exist_ok=True)
    magic.run(f"load rprobe\nbox 0 0 0 0\nmagic::gencell sky130::{RES} r0 l {l} nx 1 ny 1 guard 1\n"
              "select top cell\nwriteall force\n", RES_PROBE, "probe")
    f = next(p for p in RES_PROBE.glob("*.mag") if p.name != "rprobe.mag")
    text = f.read_text()
    bb = tuple(int(v) for v in re.search(r"string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)", text).groups())
    m1 = [tuple(int(v) for v in ln.split()[1:5])
          for ln in text.split("<< metal1 >>")[1].split("<<")[0].splitlines() if ln.startswith("rect")]
    top = (min(r[0] for r in m1 if r[1] > 0), min(r[1] for r in m1 if r[1] > 0),
           max(r[2] for r in m1 if r[1] > 0), max(r[3] for r in m1 if r[1] > 0))
    return bb, top


def pnp_array(L, ax, ay, outer, centre=None):
    """n x n pnp_05v5 units at (ax, ay): the perimeter units (names in `outer`, all on one emitter
    net, joined by a metal2 ring through their centres) and, for n = 3, one unit in the centre
    (`centre`) whose emitter leaves on metal3. Bases and collectors are VSS. Returns n and the
    centre position."""
    n = 3 if centre else math.isqrt(len(outer))
    if (n == 3 and len(outer) != 8) or (n != 3 and len(outer) != n * n):
        raise ValueError(f"a pnp array of {len(outer)} perimeter units and {'one' if centre else 'no'} centre "
                         "is not square (1+8 or 2x2 units)")
    names = iter(outer)
    for j in range(n):
        for i in range(n):
            name = centre if centre and (i, j) == (1, 1) else next(names)
            x, y = ax + i * P, ay + j * P
            L.tcl.append(f"box {x}i {y}i {x}i {y}i\nmagic::gencell sky130::{PNP} {name}\n"
                         f"select cell {name}\nmove to {x}i {y}i\nselect clear")
            # base ring to collector ring on local interconnect, both sides (base and collector are VSS)
            for bx0, bx1 in ((120, 196), (600, 676)):
                L.rect("locali", x + bx0, y + 380, x + bx1, y + 416)
            L.sq("via1", x + E, y + E, rows.V1)
            L.sq("metal2", x + E, y + E, 100)
    last = (n - 1) * P
    # collector taps of neighbours joined across the 0.28 um gaps: one tap grid, no p+ implant notches
    for k in range(1, n):
        L.rect("psubdiff", ax + k * P - 60, ay, ax + k * P + 86, ay + last + 796)
        L.rect("psubdiff", ax, ay + k * P - 60, ax + last + 796, ay + k * P + 86)
    # perimeter emitters: metal2 ring through their centres
    for a, b, c, d in ((E, E, last + E, E), (E, last + E, last + E, last + E),
                       (E, E, E, last + E), (last + E, E, last + E, last + E)):
        L.rect("metal2", ax + a - 40, ay + b - 40, ax + c + 40, ay + d + 40)
    # VSS: metal1 on the bottom row's collector band and up every unit's left collector band, so
    # each base and collector has a metal path to VSS (not only through the substrate)
    L.rect("metal1", ax + 20, ay + 14, ax + last + 776, ay + 72)
    for i in range(n):
        for off in (100, 300, 480, 680):
            L.sq("viali", ax + i * P + off, ay + 43, 34)
        L.rect("metal1", ax + i * P + 40, ay + 14, ax + i * P + 112, ay + last + 782)
        for j in range(n):
            for yo in (200, 400, 600):
                L.sq("viali", ax + i * P + 77, ay + j * P + yo, 34)
    cx, cy = ax + P + E, ay + P + E
    if centre:
        L.sq("metal2", cx, cy, 100)
        L.sq("via2", cx, cy, rows.V2)
    return n, (cx, cy)


def place_resistor(L, name, l, geom, rx, y_bottom):
    """The kit's res_xhigh_po_0p35 at x = rx with its bottom terminal at y_bottom: metal1 pads that
    carry a via1 on each terminal (the terminals' own metal1 is narrower than a via), a via1 and
    metal2 pad on the bottom terminal, and a contact to VSS on the bottom of its tap ring. Returns
    (top terminal y, ring contact y)."""
    bb, top = geom
    c = (top[1] + top[3]) // 2
    ry = y_bottom + c
    L.tcl.append(f"box {rx + bb[0]}i {ry + bb[1]}i {rx + bb[0]}i {ry + bb[1]}i\n"
                 f"magic::gencell sky130::{RES} {name} l {l} nx 1 ny 1 guard 1")
    for y in (ry + c, y_bottom):
        L.rect("metal1", rx - 30, y - 80, rx + 30, y + 80)
    L.sq("via1", rx, y_bottom, rows.V1)
    L.sq("metal2", rx, y_bottom, 100)
    ring_y = ry + bb[1] + 17
    L.sq("viali", rx, ring_y, 34)
    L.rect("metal1", rx - 60, ring_y - 30, rx + 60, ring_y + 30)
    return ry + c, ring_y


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


def check_round_trip(extracted: str) -> list:
    _, (_, _, rl, _), pnp = devices_of(module())
    return compare_round_trip(extracted, [sum(1 for _, e in pnp if e == n) for n in {e for _, e in pnp}], [rl])
