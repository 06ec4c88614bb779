"""kuwen_compref layout: the comparators' reference string and REF's buffer, every device and size
from the same Hdl21 module as the schematic (generator.reference, params.yaml).

The MOS devices in two rows (kuwen/layout/rows.py): NMOS (IREF diode, the string's sink, the OTA's
tail and pair) and PMOS (the OTA's mirror). Right of the trunks, above the rows, the string's four
res_xhigh_po units (the kit's generator, w = 0.35 um, each in its own tap ring) stand side by side
and are wired as a serpentine on metal2: tops of RU0 and RU1 (s1), bottoms of RU1 and RU2 (s2),
tops of RU2 and RU3 (VTL); VTM at RU0's bottom, VTH at RU3's. Each reaches its trunk on a metal3
bar below the units. The units are equal, so the thresholds' ratio is a count (3 : 4).

Pins: VDD VSS IREF REF VTH VTL VTM on metal4, the top ends of their trunks, at the cell's top edge
(level with the string's top) in the trunk column between the rows and the string.
"""
import io
import re

import hdl21 as h

from kuwen.layout import magic, rows
from kuwen.layout.kit_devices import place_resistor, res_geometry
from kuwen.layout.lvs import RES

from . import generator as comp_gen
from . import layout as comp_layout

CELL = "kuwen_compref"
PINS = comp_gen.REF_PORTS
PEX = True


def module():
    return comp_gen.reference(comp_gen.load_params())


def parts(m):
    """(MOS units by instance, [(resistor name, w, l, connections)] sorted by name)."""
    res = []
    for name, inst in m.instances.items():
        if "res_xhigh" in inst.of.module.name:
            res.append((name, round(float(inst.of.params.w), 3), round(float(inst.of.params.l), 3),
                        {k: v.name for k, v in inst.conns.items()}))
    return comp_layout.devices_of(m), sorted(res)


NMOS_ROW = ("MRB", "MRS", "MRT", "MA1", "MA2")
PMOS_ROW = ("MM1", "MM2")
GAP_R = 400                    # between neighbouring units' tap rings (2 um)


def layout(m=None):
    m = m or module()
    if tuple(m.ports) != PINS:
        raise ValueError(f"kuwen_compref pins {tuple(m.ports)}, the layout expects {PINS}")
    mos, res = parts(m)
    if len(res) != 4 or {r[1] for r in res} != {0.35} or len({r[2] for r in res}) != 1:
        raise ValueError(f"the layout draws four equal w = 0.35 um units, the schematic has {res}")
    l = res[0][2]
    geom = res_geometry(0.35, l)
    bb = geom[0]
    pitch = (bb[2] - bb[0]) + GAP_R
    # the serpentine: unit k's (top, bottom) nets as drawn, from the schematic's connections
    chain = ["VTM", "s1", "s2", "VTL", "VTH"]
    for k, (name, _, _, c) in enumerate(res):
        if {c["r0"], c["r1"]} != {chain[k], chain[k + 1]}:
            raise ValueError(f"{name} joins {c}, the layout expects {chain[k]} - {chain[k + 1]}")
    tops = ["s1", "s1", "VTL", "VTL"]
    bottoms = ["VTM", "s2", "s2", "VTH"]

    def extra(L, x0, y_top, tx, span):
        yb = y_top + 2000
        xs = [x0 + k * pitch - bb[0] for k in range(4)]
        yts, rings = [], []
        for k, (name, _, _, _) in enumerate(res):
            yt, ring_y = place_resistor(L, name, l, geom, xs[k], yb)
            yts.append(yt)
            rings.append(ring_y)
            L.sq("via1", xs[k], yt, rows.V1)
            L.sq("metal2", xs[k], yt, 100)
        yt = yts[0]
        # serpentine on metal2: tops 0-1 (s1) and 2-3 (VTL), bottoms 1-2 (s2)
        L.rect("metal2", xs[0] - 40, yt - 40, xs[1] + 40, yt + 40)
        L.rect("metal2", xs[2] - 40, yt - 40, xs[3] + 40, yt + 40)
        L.rect("metal2", xs[1] - 40, yb - 40, xs[2] + 40, yb + 40)
        for k, n in enumerate(tops):
            if n.startswith("s"):
                L.tcl.append(f"box {xs[k] - 40}i {yt - 40}i {xs[k] + 40}i {yt + 40}i\nlabel {n} c metal2")
        L.tcl.append(f"box {xs[1] - 40}i {yb - 40}i {xs[1] + 40}i {yb + 40}i\nlabel s2 c metal2")
        # down to the bars on metal2 verticals, then metal3 bars to the trunks
        low = min(rings) - 300
        bars = {"VSS": low - 100, "VTM": low - 280, "VTH": low - 460, "VTL": low - 640}
        ends = {"VTM": xs[0] + 300, "VTH": xs[3] + 300, "VTL": xs[2] + 300}
        # VTM and VTH leave their units' bottom pads sideways, VTL its top bar
        L.rect("metal2", xs[0] - 40, yb - 40, ends["VTM"] + 40, yb + 40)
        L.rect("metal2", xs[3] - 40, yb - 40, ends["VTH"] + 40, yb + 40)
        L.rect("metal2", xs[2] - 40, yt - 40, ends["VTL"] + 40, yt + 40)
        for n, y0 in (("VTM", yb), ("VTH", yb), ("VTL", yt)):
            L.rect("metal2", ends[n] - 40, bars[n] - 40, ends[n] + 40, y0 + 40)
            L.sq("via2", ends[n], bars[n], rows.V2)
        # each unit's tap ring to VSS
        for k in range(4):
            L.sq("via1", xs[k], rings[k], rows.V1)
            L.sq("metal2", xs[k], rings[k], 100)
            L.rect("metal2", xs[k] - 40, bars["VSS"] - 40, xs[k] + 40, rings[k] + 40)
            L.sq("via2", xs[k], bars["VSS"], rows.V2)
        ends["VSS"] = xs[3]
        for n, y in bars.items():
            L.rect("metal3", tx[n] - 40, y - 40, ends[n] + 40, y + 40)
            L.sq("via3", tx[n], y, rows.V3)
            s = span[n]
            # VTH and VTL touch no MOS: their trunks run down to the rows' top, so each pin is a
            # metal4 line beside the others, not a dot at its bar
            lo = y_top if n in ("VTH", "VTL") else y
            s[0] = lo if s[0] is None else min(s[0], lo)
            s[1] = y if s[1] is None else max(s[1], y)
        # every pin's trunk runs up to the string's top: all pins at the cell's top edge
        y_edge = max(yts) + 300
        for n in PINS:
            if n in span and span[n][0] is not None:
                span[n][1] = max(span[n][1], y_edge)

    return rows.build(CELL, comp_layout.floorplan(mos, (NMOS_ROW, PMOS_ROW)), list(PINS), cap=extra, trunks=("VTH", "VTL"), label_nets=True)


def tcl() -> str:
    return rows.tcl(layout())


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist() -> str:
    """The reference cell's own Hdl21 netlist, its resistors named as the device the kit's generator
    draws and Magic extracts (res_xhigh_po_0p35)."""
    buf = io.StringIO()
    h.netlist(module(), buf, fmt="spice")
    text, n = re.subn(r"sky130_fd_pr__res_xhigh_po\n\+ w='0\.35' ", f"{RES}\n+ ", buf.getvalue())
    if n != 4:
        raise RuntimeError(f"expected four w = 0.35 um res_xhigh_po units in kuwen_compref, found {n}")
    return text


def check_round_trip(extracted: str) -> list:
    """The string's units as extracted: Magic writes the kit's resistor once as a subcircuit and
    instantiates it per unit, so each definition's length counts once per instance."""
    _, res = parts(module())
    want = sorted(r[2] for r in res)
    got = []
    for name, body in re.findall(r"^\.subckt (\S+) [^\n]*\n(.*?)^\.ends", extracted, re.M | re.S):
        m = re.search(rf"^X\S+ \S+ \S+ \S+ {RES} l=(\S+)", body, re.M)
        if m and name != CELL:
            got += [float(m.group(1))] * len(re.findall(rf"^X\S+ .* {re.escape(name)}\s*$", extracted, re.M))
    got += [float(v) for v in re.findall(rf"^X\S+ \S+ \S+ \S+ {RES} l=(\S+)",
                                         extracted.split(f".subckt {CELL}")[-1], re.M)]
    return [] if sorted(got) == want else [f"res_l: schematic {want}, layout {sorted(got)}"]
