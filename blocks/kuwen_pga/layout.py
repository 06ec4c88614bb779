"""kuwen_pga layout: the whole gain stage, pins VDD VSS VIN OUT G0..G5, from the same Hdl21 module as
the schematic (generator.py, params.yaml beside this file).

Floor plan. Left: the stage's own MOS devices in rows (kuwen/layout/rows.py), bottom to top: the
gain bits' NMOS (inverters, VIN and VCM switches) and the idle-plate VCM buffer's NMOS (tail, pair),
their PMOS and the buffer's mirror, and the pseudo-resistors (feedback
MR0..3 and the VCM filter's MRV0..1, each pfet with its body on its own node, so in its own well).
Right of the trunks, in one line above the rows, the cells of their own, each built, DRC-checked
and LVS-checked alone:

  kuwen_pga_bank   input bank and Cf (common-centroid)     kuwen_amp    the amplifier
  kuwen_ptat       PTAT bias                               kuwen_vcmref res_xhigh_po + pnp VCM string
  kuwen_pga_cvcm   VCM decoupling MiM                      kuwen_pga_cflt INP filter MiM (= Cin + Cf)

Each child's pins are read back from its written layout (magic.cell_info). A pin leaves its cell on
a metal4 stub, up to a metal3 bar above every child or down to one in the band between the rows
and the children; each bar runs left to its net's metal4 trunk. The bank's buses leave on metal2
to the left of its tap ring first, its SUM on metal5 through via4.
"""
import io
import re

import hdl21 as h

from blocks.kuwen_amp import layout as amp_layout
from blocks.kuwen_ptat import generator as ptat_gen
from blocks.kuwen_ptat import layout as ptat_layout
from kuwen.layout import magic, mim_array, rows
from kuwen.layout.lvs import RES, compare_round_trip

from . import bank_layout as cap_bank
from . import generator as pga_gen
from . import vcm_layout

CELL = "kuwen_pga"
PINS = pga_gen.PORTS
PEX = True                     # extracted whole, flat, for the post-layout benches
BAR = 180                      # bar pitch (metal3, 0.4 um wide)
SPACE = 1200                   # between children (6 um)


def module():
    return pga_gen.build()[0]


def mos_units(m):
    """The stage's own MOS devices (not those inside kuwen_amp and kuwen_ptat), one Unit each."""
    out = {}
    for name, inst in m.instances.items():
        if not hasattr(inst.of, "module"):
            continue
        model = inst.of.module.name.replace("sky130_fd_pr__", "")
        if "fet" not in model:
            continue
        p = inst.of.params
        if int(p.m) != 1:
            raise ValueError(f"{name}: the floor plan places single devices, m = {p.m}")
        out[name] = rows.Unit(name, model, round(float(p.w), 3), round(float(p.l), 3),
                              {k: v.name for k, v in inst.conns.items()})
    return out


def floorplan(mos):
    bits = sorted({int(n[2]) for n in mos if re.fullmatch(r"M[ISC]\dN", n)})
    buf_n = [mos[n] for n in sorted(mos) if re.fullmatch(r"MB(T|N)\d", n)]     # idle-plate VCM buffer
    buf_p = [mos[n] for n in sorted(mos) if re.fullmatch(r"MBP\d", n)]
    plan = [rows.Row([mos[f"M{t}{k}N"] for k in bits for t in "ISC"] + buf_n),
            rows.Row([mos[f"M{t}{k}P"] for k in bits for t in "ISC"] + buf_p),
            rows.Row([mos[n] for n in sorted(mos) if n.startswith("MR")])]
    left = set(mos) - {u.name for r in plan for u in r.units}
    if left:
        raise ValueError(f"floor plan has no place for {sorted(left)}")
    return plan


def mim_cells(p=None):
    p = p or pga_gen.load_params()
    out = {}
    for cell, key in (("kuwen_pga_cvcm", "decap_units"), ("kuwen_pga_cflt", "filter_units")):
        nx, ny = mim_array.grid(p["vcm"][key])
        out[cell] = dict(side=p["cu_side"], nx=nx, ny=ny, cell=cell)
    return out


def children():
    """[(cell, {child pin: net}, builder, escapes)] in placement order, left to right. escapes: pin ->
    "up" | "down" | "left" (bank buses) | "via4" (bank SUM)."""
    mims = mim_cells()
    bank_map = {"SUM": "sum", "OUT": "OUT", "VSS": "VSS", **{f"B{k}": f"bot{k}" for k in range(pga_gen.BITS)}}
    return [
        ("kuwen_pga_bank", bank_map, cap_bank.build,
         {n: ("via4" if n == "SUM" else "left") for n in bank_map}),
        ("kuwen_amp", {"VDD": "VDD", "VSS": "VSS", "INP": "vcmf", "INN": "sum", "OUT": "OUT", "IBIAS": "ibias",
                       "CMFULL": "VSS"},
         amp_layout.build, {"OUT": "down"}),   # up, OUT would cross the Miller cap's n1 bar
        ("kuwen_ptat", {"VDD": "VDD", "VSS": "VSS", "IOUT": "ibias", "IVCM": "vcm"}, ptat_layout.build, {}),
        ("kuwen_vcmref", {"VCM": "vcm", "VSS": "VSS"}, vcm_layout.build, {"VSS": "down"}),
        ("kuwen_pga_cvcm", {"TOP": "vcm", "BOT": "VSS"},
         lambda: mim_array.build(mims["kuwen_pga_cvcm"]), {"BOT": "down"}),
        ("kuwen_pga_cflt", {"TOP": "vcmf", "BOT": "VSS"},
         lambda: mim_array.build(mims["kuwen_pga_cflt"]), {"BOT": "down"}),
    ]


def layout(m=None):
    m = m or module()
    if tuple(m.ports) != PINS:
        raise ValueError(f"kuwen_pga pins {tuple(m.ports)}, the layout expects {PINS}")
    kids = []
    for cell, pmap, builder, esc in children():
        builder()
        info = magic.cell_info(cell)
        missing = set(pmap) - set(info["pins"])
        if missing:
            raise RuntimeError(f"{cell}: pins {sorted(missing)} not found in its layout")
        kids.append((cell, pmap, info, esc))
    sub_nets = {n for _, pmap, _, _ in kids for n in pmap.values()}

    def place(L, x0, y_top, tx, span):
        # bars: one per (net, side); low ones in the band between the rows and the children
        low = sorted({pmap[p] for _, pmap, info, esc in kids for p in pmap if esc.get(p, "up") in ("down", "left")})
        high = sorted({pmap[p] for _, pmap, info, esc in kids for p in pmap if esc.get(p, "up") in ("up", "via4")})
        low_y = {n: y_top + 400 + k * BAR for k, n in enumerate(low)}
        y_base = y_top + 400 + len(low) * BAR + 600
        x = x0
        placed, ends = [], {}
        for cell, pmap, info, esc in kids:
            bx0, by0, bx1, by1 = info["bbox"]
            nleft = sum(1 for p in pmap if esc.get(p) == "left")
            x += nleft * 200 + (400 if nleft else 0)
            dx, dy = x - bx0, y_base - by0
            L.tcl.append(f"box {x}i {y_base}i {x}i {y_base}i\ngetcell {cell}\nidentify X{cell}\n"
                         f"select cell X{cell}\nmove to {x}i {y_base}i\nselect clear")
            placed.append((cell, pmap, info, esc, dx, dy))
            x += bx1 - bx0 + SPACE
        top = max(info["bbox"][3] + dy for _, _, info, _, _, dy in placed)
        high_y = {n: top + 600 + k * BAR for k, n in enumerate(high)}
        for cell, pmap, info, esc, dx, dy in placed:
            left_k = 0
            lefts = sorted((p for p in pmap if esc.get(p) == "left"), key=lambda p: -info["pins"][p][1])
            for pin, net in pmap.items():
                x0p, y0p, x1p, y1p, layer = info["pins"][pin]
                px, py = dx + (x0p + x1p) // 2, dy + (y0p + y1p) // 2
                how = esc.get(pin, "up")
                if how == "left":
                    # metal2 bus out to the left of the bank's tap ring, then up a via stack
                    k = lefts.index(pin)
                    ex = dx + info["bbox"][0] - 300 - k * 200
                    L.rect("metal2", ex - 40, py - 40, px, py + 40)
                    L.sq("metal2", ex, py, 100)
                    L.sq("via2", ex, py, rows.V2)
                    L.sq("metal3", ex, py, 100)
                    L.sq("via3", ex, py, rows.V3)
                    px, how = ex, "down"
                elif how == "via4":
                    L.rect("via4", px - 160, py - 160, px + 160, py + 160)
                    L.rect("metal4", px - 200, py - 200, px + 200, py + 200)
                    how = "up"
                elif layer != "metal4":
                    raise RuntimeError(f"{cell}.{pin} is on {layer}; the router expects metal4")
                by = (low_y if how == "down" else high_y)[net]
                L.rect("metal4", px - 40, min(py, by) - 40, px + 40, max(py, by) + 40)
                L.sq("via3", px, by, rows.V3)
                e = ends.setdefault((net, by), [px, px])
                e[0], e[1] = min(e[0], px), max(e[1], px)
        named = set()
        for (net, by), (a, b) in ends.items():
            if net not in tx:
                # a net between children only (ibias: amplifier and PTAT): its bar joins them
                if sum(1 for (n, _) in ends if n == net) != 1:
                    raise RuntimeError(f"{net} has bars on both sides but no trunk")
                L.rect("metal3", a - 40, by - 40, b + 40, by + 40)
                L.tcl.append(f"box {b - 40}i {by - 40}i {b + 40}i {by + 40}i\nlabel {net} c metal3")
                continue
            L.rect("metal3", tx[net] - 40, by - 40, b + 40, by + 40)
            L.sq("via3", tx[net], by, rows.V3)
            if net not in PINS and net not in named:
                named.add(net)
                L.tcl.append(f"box {b - 40}i {by - 40}i {b + 40}i {by + 40}i\nlabel {net} c metal3")
            s = span[net]
            s[0] = by if s[0] is None else min(s[0], by)
            s[1] = by if s[1] is None else max(s[1], by)

    plan = floorplan(mos_units(m))
    row_nets = {n for r in plan for u in r.units for n in u.nets.values()}
    return rows.build(CELL, plan, list(PINS), cap=place, trunks=tuple(sorted(sub_nets & row_nets)),
                      label_nets=True)


def tcl() -> str:
    """The children are read from their own build folders (each built first by `layout`)."""
    text = rows.tcl(layout())
    paths = "".join(f"addpath {magic.LAYOUT / c}\n" for c, *_ in children())
    return text.replace(f"load {CELL}\n", paths + f"load {CELL}\n", 1)


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist() -> str:
    """The gain stage's Hdl21 netlist as LVS sees the layout: kuwen_amp with its layout dummies
    (amp_layout), kuwen_ptat and the VCM resistor named as the kit's generator draws them
    (res_xhigh_po_0p35), and the bank's dummy ring (both plates on VSS)."""
    buf = io.StringIO()
    h.netlist(module(), buf, fmt="spice")
    text = buf.getvalue()
    top = re.search(r"\.SUBCKT kuwen_pga\b.*?\.ENDS", text, re.S).group(0)
    top, n = re.subn(r"sky130_fd_pr__res_xhigh_po\n\+ w='0\.35' ", f"{RES}\n+ ", top)
    if n != 1:
        raise RuntimeError("expected one w = 0.35 um res_xhigh_po in kuwen_pga (the VCM string)")
    side = pga_gen.load_params()["cu_side"]
    R, C = cap_bank.CORE
    nd = (R + 2) * (C + 2) - R * C
    top = top.replace(".ENDS", f"xCBD VSS VSS sky130_fd_pr__cap_mim_m3_1 w={side} l={side} mult={nd} m={nd}\n.ENDS")
    return amp_layout.schematic_netlist() + "\n" + ptat_layout.schematic_netlist() + "\n" + top + "\n"


def check_round_trip(extracted: str) -> list:
    """The pnp units per emitter net and the resistor lengths of the whole stage (PTAT and VCM string)
    as extracted from the written GDS, against the schematic's (netgen sees both only as black boxes)."""
    p, q = pga_gen.load_params(), ptat_gen.load_params()
    return compare_round_trip(
        extracted, [1, q["n_ratio"], p["vcm"]["pnp_units"]],
        [q["r"]["l"]] + [p["vcm"]["l"]] * p["vcm"]["segments"])
