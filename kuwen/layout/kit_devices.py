"""Kit devices that the row placer does not draw, placed from the kit's own generators: the
res_xhigh_po resistor (w = 0.35 um, with its tap ring) and square arrays of pnp_05v5 units with
their emitters, bases and collectors wired. Used by the PTAT core and the VCM string, and by any
block that needs a resistor or a diode array."""
import math
import re

from kuwen.layout import magic, rows
from kuwen.layout.lvs import PNP, RES

P = 800                       # pnp pitch: the drawn cell is 3.98 um, leaving 0.28 um between
                              # neighbours' collector taps (diff/tap spacing 0.27 um)
E = 398                       # emitter contact at the cell's centre
RES_PROBE = magic.LAYOUT / "probe_res"


def res_geometry(w, l):
    """(FIXED_BBOX, top terminal metal1 rect) of the kit's resistor at this size, read from the .mag
    its generator writes (terminals are symmetric about the centre)."""
    probe = RES_PROBE / f"l{l:g}"
    probe.mkdir(parents=True, exist_ok=True)
    magic.run(f"load rprobe\nbox 0 0 0 0\nmagic::gencell sky130::{RES} r0 l {l} nx 1 ny 1 guard 1\n"
              "select top cell\nwriteall force\n", probe, "probe")
    f = next(p for p in probe.glob("*.mag") if p.name != "rprobe.mag")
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
