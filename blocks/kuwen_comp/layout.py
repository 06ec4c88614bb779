"""kuwen_comp layout: every device and size from the same Hdl21 module as the schematic
(generator.py, params.yaml beside this file), placed by the shared row-and-channel placer
(kuwen/layout/rows.py).

Floor plan, bottom to top: the NMOS row (latch, resets, buffers' and logic's NMOS), the PMOS logic
row, and the input row: the pair MINP / MINN side by side with the tail switch between them, so
both see the same neighbours and the tail's source is equally far from each. Every unit has its own
tap ring, so every body is a routed net (the pair's bodies are VDD).

Pins: VDD VSS CLK INP INN OUT on metal4, each the top end of its trunk in the trunk column at the
cell's right edge, labelled at the cell's top edge (the tile routes to them from above).
"""
import io

import hdl21 as h

from kuwen.layout import magic, rows

from . import generator as comp_gen

CELL = "kuwen_comp"
PINS = comp_gen.PORTS
PEX = True                     # extracted with R and C for its own post-layout benches


def module():
    return comp_gen.comparator(comp_gen.load_params())


def devices_of(m):
    """MOS units of a module, by instance name (other kit devices, the string's resistors, left out)."""
    mos = {}
    for name, inst in m.instances.items():
        model = inst.of.module.name.replace("sky130_fd_pr__", "")
        if not model.startswith(("nfet", "pfet")):
            continue
        conns = {k: v.name for k, v in inst.conns.items()}
        p = inst.of.params
        mos[name] = [rows.Unit(f"{name}_{k}" if int(p.m) > 1 else name, model, round(float(p.w), 3),
                               round(float(p.l), 3), conns) for k in range(int(p.m))]
    return mos


# Mirror symmetry: every row is drawn as two halves about one centre line, the x / dn / sn / q side
# left and its twin (y / dp / rn / qb) right, mirrored (flipped units), so each node of one side
# sees the same neighbours, risers and crossings as its twin; the singles (clock inverter, output
# inverter) at the rows' ends. Each row's left half, from the outside in; the right half is the
# twins in mirrored order.
TWIN = {"MRX": "MRY", "MRDN": "MRDP", "MLNA": "MLNB", "MBNN": "MBPN", "MSNA": "MRNA", "MSNB": "MRNB",
        "MLPA": "MLPB", "MBNP": "MBPP", "MSPA": "MRPA", "MSPB": "MRPB"}
NMOS_HALF = ("MSNB", "MSNA", "MBNN", "MRDN", "MLNA", "MRX")
PMOS_HALF = ("MSPB", "MSPA", "MBNP", "MLPA")
NMOS_ENDS = ("MON", "MCKN")       # left end, right end
PMOS_ENDS = ("MOP", "MCKP")


def mirrored(mos, half, ends):
    """One row: ends[0], the left half, its twins mirrored (flipped units), ends[1]."""
    left = [u for n in half for u in mos[n]]
    right = [u for n in reversed(half) for u in mos[TWIN[n]]]
    for u in right:
        u.flip = True
    return [u for u in mos[ends[0]]] + left + right + [u for u in mos[ends[1]]]


def input_row(mos):
    """The pair, common centroid and mirror symmetric about the tail switch: each half, from the tail
    outwards, A B B A ... (MINP's units A, MINN's B), the right half the left one's mirror image
    (flipped units), so both sides' centroids fall on the tail and each unit's twin is its mirror;
    a dummy (every terminal on VDD) at each end, so the outermost units see a neighbour like the
    inner ones."""
    a, b = list(mos["MINP"]), list(mos["MINN"])
    if len(a) != len(b) or len(a) % 2:
        raise ValueError(f"the input pair needs an even, equal unit count a side ({len(a)}, {len(b)})")
    halves = ([], [])
    for k in range(len(a)):
        side = a if ((k + 1) // 2) % 2 == 0 else b
        for h in halves:
            h.append(side.pop())
    left, right = halves
    for u in right:
        u.flip = True
    ref = mos["MINP"][0]
    dummies = [rows.Unit(f"MDUM_{k}", ref.model, ref.w, ref.l, {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"},
                         tag="dummy", flip=bool(k)) for k in range(2)]
    return [dummies[0]] + left[::-1] + list(mos["MTAIL"]) + right + [dummies[1]]


def floorplan(mos, row_names=None):
    """Rows bottom to top; every unit must find a row. Without row_names: the comparator's mirrored
    rows (NMOS, PMOS logic and latch, the input pair)."""
    if row_names is None:
        plan = [rows.Row(mirrored(mos, NMOS_HALF, NMOS_ENDS)), rows.Row(mirrored(mos, PMOS_HALF, PMOS_ENDS)),
                rows.Row(input_row(mos))]
    else:
        plan = [rows.Row([u for n in names for u in mos[n]]) for names in row_names]
    used = {u.name for r in plan for u in r.units}
    left = {u.name for us in mos.values() for u in us} - used
    if left:
        raise ValueError(f"floor plan has no place for {sorted(left)}")
    return plan


def layout(m=None):
    m = m or module()
    if tuple(m.ports) != PINS:
        raise ValueError(f"kuwen_comp pins {tuple(m.ports)}, the layout expects {PINS}")
    # the StrongARM decides on the difference of its two sides' charging: the pair's drains and the
    # outputs carry equally long tracks (the x side alone, left of the y side, came out 3 fF
    # heavier, and the extracted comparator had a 9 mV offset)
    return rows.build(CELL, floorplan(devices_of(m)), list(PINS), label_nets=True, balance=BALANCE,
                      adjacent=True, trunk_order_last=TRUNKS_LAST)


# the differential nets: equally long tracks on neighbouring tracks in every channel, and their
# trunks side by side at the right (each twin's trunk next to the other's)
BALANCE = (("y", "x"), ("dp", "dn"), ("rn", "sn"), ("qb", "q"), ("INN", "INP"))
TRUNKS_LAST = ("x", "y", "dn", "dp", "sn", "rn", "q", "qb")


def dummies(L=None):
    """The layout's dummy units (only the layout has them)."""
    return [p.unit for p in (L or layout()).placed if p.unit.tag == "dummy"]


def tcl() -> str:
    return rows.tcl(layout())


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist() -> str:
    """What LVS compares the layout against: the comparator's Hdl21 netlist plus the input row's
    dummies (every terminal on VDD: no current, no signal), which only the layout has."""
    buf = io.StringIO()
    h.netlist(module(), buf, fmt="spice")
    text = buf.getvalue()
    d = dummies()
    u = d[0]
    extra = (f"xMDUM VDD VDD VDD VDD sky130_fd_pr__{u.model} w={u.w} l={u.l} nf=1 mult={len(d)} "
             f"m={len(d)}\n")
    head, sep, tail = text.rpartition(".ENDS")
    return head + extra + sep + tail
