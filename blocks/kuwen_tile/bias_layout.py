"""kuwen_agc_bias layout: the tile's bias mirrors (blocks/kuwen_agc/chain.py BIAS_DEVICES and
bias_netlist, the same netlist the co-simulation chain simulates), placed by the shared row placer
(kuwen/layout/rows.py), one kit unit per multiplier.

Two rows. NMOS: the 16 units of IOUT's diode MND with the 3 units of the 3:16 copy MNM spread among
them (positions 3, 9 and 15 of 19: the copy sees the diode's gradient at its centre, so the 3:16 ratio
that sets the detector's and the string's currents is a count, not a gradient), then IVCM's diode MNV.
PMOS: the diode MPD's two units at the centre, the copies MPE (detector), MPS (string) and MPR
(reference buffer) mirrored around them (MPE MPS MPD MPD MPS MPE MPR).

Pins VDD VSS IIN IVIN IDET IREF ISTR on metal4, the top ends of their trunks at the top edge.
"""
import re

from blocks.kuwen_agc import chain
from kuwen.layout import magic, rows

CELL = "kuwen_agc_bias"
PINS = ("VDD", "VSS", "IIN", "IVIN", "IDET", "IREF", "ISTR")


def devices(text=None):
    """{instance: (model, w, l, m, {d g s b})} parsed from the chain's bias netlist."""
    text = text or chain.bias_netlist().read_text()
    out = {}
    for m in re.finditer(r"^x(\S+)\n\+ (\S+) (\S+) (\S+) (\S+) \n\+ sky130_fd_pr__(\S+)\n\+ w='([\d.]+)' l='([\d.]+)'"
                         r".*? m='(\d+)'", text, re.M):
        name, d, g, s, b, model, w, l, mult = m.groups()
        out[name] = (model, float(w), float(l), int(mult), dict(d=d, g=g, s=s, b=b))
    if not out:
        raise RuntimeError("no devices read from the chain's bias netlist")
    return out


def units(devs):
    """{instance: [rows.Unit per multiplier]}"""
    return {n: [rows.Unit(f"{n}_{k}" if m > 1 else n, model, w, l, nets) for k in range(m)]
            for n, (model, w, l, m, nets) in devs.items()}


def floorplan(us):
    nd, nm = list(us["MND"]), list(us["MNM"])
    nrow = []
    for k in range(len(nd) + len(nm)):
        nrow.append(nm.pop(0) if k in (3, 9, 15) and nm else nd.pop(0))
    nrow += nd + nm + us["MNV"]
    e, s, d, r = us["MPE"], us["MPS"], us["MPD"], us["MPR"]
    prow = [e[0], s[0], d[0], d[1], s[1], e[1]] + r
    plan = [rows.Row(nrow), rows.Row(prow)]
    used = {u.name for row in plan for u in row.units}
    left = {u.name for v in us.values() for u in v} - used
    if left or len(used) != sum(len(v) for v in us.values()):
        raise ValueError(f"bias floor plan: units not placed once: {sorted(left)}")
    return plan


def layout():
    return rows.build(CELL, floorplan(units(devices())), list(PINS), label_nets=True)


def tcl() -> str:
    return rows.tcl(layout())


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist() -> str:
    return chain.bias_netlist().read_text()
