"""kuwen_compref layout: the comparators' reference string and REF's buffer, every device and size
from the same Hdl21 module as the schematic (generator.reference, params.yaml).

The MOS devices in two rows (kuwen/layout/rows.py): NMOS (IREF diode, the string's sink, the OTA's
tail and pair) and PMOS (the OTA's mirror). Right of the trunks, above the rows, the string's 24
res_xhigh_po units (the kit's generator, w = 0.35 um, each in its own tap ring) stand side by side
and are wired as a serpentine on metal2: tops of RU0 and RU1, bottoms of RU1 and RU2, tops of RU2
and RU3, and so on; the foot vtb (the buffered REF) at RU0's bottom, VTH at RU23's. The taps vtb,
VTM (node 10), VTL (17) and VTH (24) reach their trunks on metal3 bars below the units. The units
are equal, so the thresholds' and the slicer's ratios are counts (10 : 17 : 24).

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
    r = comp_gen.load_params()["reference"]
    n_units = r["units"]
    mos, res = parts(m)
    if len(res) != n_units or {x[1] for x in res} != {0.35} or len({x[2] for x in res}) != 1:
        raise ValueError(f"the layout draws {n_units} equal w = 0.35 um units, the schematic has {res}")
    res = sorted(res, key=lambda x: int(x[0][2:]))           # RU0 .. RU<n-1>, the string's order
    l = res[0][2]
    geom = res_geometry(0.35, l)
    bb = geom[0]
    pitch = (bb[2] - bb[0]) + GAP_R
    # the serpentine: node k of the string (0 = vtb, the foot; n = VTH) joins the tops of units
    # k - 1 and k when k is odd, their bottoms when k is even (unit 0's bottom is the foot, the
    # last unit's bottom the top of the string, n being even)
    chain = comp_gen.string_nodes(r)
    if n_units % 2:
        raise ValueError("the serpentine ends at a bottom pad: an even number of units")
    for k, (name, _, _, c) in enumerate(res):
        if {c["r0"], c["r1"]} != {chain[k], chain[k + 1]}:
            raise ValueError(f"{name} joins {c}, the layout expects {chain[k]} - {chain[k + 1]}")
    taps = ["vtb", "VTM", "VTL", "VTH"]
    # each tap's metal2 riser, down to its bar below the units: a bottom tap (node k even, the
    # bottoms of units k - 1 and k) right of unit k (the foot: of unit 0; VTH: of the last); a top
    # tap (k odd) between units k - 1 and k, where no bottom joint runs (those join k - 2 with k - 1
    # and k with k + 1), so the riser crosses none
    riser_at_top = {n: chain.index(n) % 2 == 1 for n in taps}
    riser_unit = {n: chain.index(n) - 1 if riser_at_top[n] else min(chain.index(n), n_units - 1) for n in taps}

    def extra(L, x0, y_top, tx, span):
        yb = y_top + 2000
        xs = [x0 + k * pitch - bb[0] for k in range(n_units)]
        yts, rings = [], []
        for k, (name, _, _, _) in enumerate(res):
            yt, ring_y = place_resistor(L, name, l, geom, xs[k], yb)
            yts.append(yt)
            rings.append(ring_y)
            L.sq("via1", xs[k], yt, rows.V1)
            L.sq("metal2", xs[k], yt, 100)
        yt = yts[0]
        # serpentine on metal2: the tops of units (0, 1), (2, 3) ..., the bottoms of (1, 2), (3, 4) ...
        for k in range(1, n_units):
            y = yt if k % 2 == 1 else yb
            L.rect("metal2", xs[k - 1] - 40, y - 40, xs[k] + 40, y + 40)
            if chain[k].startswith("s"):
                L.tcl.append(f"box {xs[k] - 40}i {y - 40}i {xs[k] + 40}i {y + 40}i\nlabel {chain[k]} c metal2")
        # down to the bars on metal2 risers, then metal3 bars to the trunks
        low = min(rings) - 300
        bars = {"VSS": low - 100}
        for i, n in enumerate(taps):
            bars[n] = low - 280 - 180 * i
        ends = {n: xs[riser_unit[n]] + 300 for n in taps}
        for n in taps:
            y0 = yt if riser_at_top[n] else yb
            L.rect("metal2", xs[riser_unit[n]] - 40, y0 - 40, ends[n] + 40, y0 + 40)
            L.rect("metal2", ends[n] - 40, bars[n] - 40, ends[n] + 40, y0 + 40)
            L.sq("via2", ends[n], bars[n], rows.V2)
        # each unit's tap ring to VSS
        for k in range(n_units):
            L.sq("via1", xs[k], rings[k], rows.V1)
            L.sq("metal2", xs[k], rings[k], 100)
            L.rect("metal2", xs[k] - 40, bars["VSS"] - 40, xs[k] + 40, rings[k] + 40)
            L.sq("via2", xs[k], bars["VSS"], rows.V2)
        ends["VSS"] = xs[-1]
        for n, y in bars.items():
            L.rect("metal3", tx[n] - 40, y - 40, ends[n] + 40, y + 40)
            L.sq("via3", tx[n], y, rows.V3)
            s = span[n]
            # VTH, VTL and VTM touch no MOS: their trunks run down to the rows' top, so each pin is
            # a metal4 line beside the others, not a dot at its bar
            lo = y_top if n in STRING_ONLY else y
            s[0] = lo if s[0] is None else min(s[0], lo)
            s[1] = y if s[1] is None else max(s[1], y)
        # every pin's trunk runs up to the string's top: all pins at the cell's top edge
        y_edge = max(yts) + 300
        for n in PINS:
            if n in span and span[n][0] is not None:
                span[n][1] = max(span[n][1], y_edge)

    return rows.build(CELL, comp_layout.floorplan(mos, (NMOS_ROW, PMOS_ROW)), list(PINS), cap=extra,
                      trunks=STRING_ONLY, label_nets=True)


STRING_ONLY = ("VTH", "VTL", "VTM")     # nets of the string alone (no MOS): trunks drawn for them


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
    units = comp_gen.load_params()["reference"]["units"]
    if n != units:
        raise RuntimeError(f"expected {units} w = 0.35 um res_xhigh_po units in kuwen_compref, found {n}")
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
