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


INPUT_ROW = ("MINP", "MTAIL", "MINN")
PMOS_ROW = ("MCKP", "MLPA", "MLPB", "MBNP", "MBPP", "MSPA", "MSPB", "MRPA", "MRPB", "MOP")
NMOS_ROW = ("MCKN", "MRX", "MRY", "MRDN", "MRDP", "MLNA", "MLNB", "MBNN", "MBPN",
            "MSNA", "MSNB", "MRNA", "MRNB", "MON")


def floorplan(mos, row_names=(NMOS_ROW, PMOS_ROW, INPUT_ROW)):
    """Rows bottom to top, each the named instances' units; every unit must find a row."""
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
    return rows.build(CELL, floorplan(devices_of(m)), list(PINS), label_nets=True,
                      balance=(("x", "y"), ("dn", "dp"), ("sn", "rn"), ("q", "qb")))


def tcl() -> str:
    return rows.tcl(layout())


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist() -> str:
    buf = io.StringIO()
    h.netlist(module(), buf, fmt="spice")
    return buf.getvalue()
