"""kuwen_envdet layout: the detector, pins VDD VSS VIN IBIAS RST OUT REF, from the same Hdl21 module
as the schematic (generator.py, params.yaml beside this file).

Floor plan. Left: the MOS devices in rows (kuwen/layout/rows.py), bottom to top: the nfets (bias
diode, OTA tail and pair, charger bias, reset), the pfets (OTA mirror, charger bias diode, current
source and switch), and REF's pseudo-resistor (each pfet on its own body, so in its own well). The
OTA's pair MI1/MI2 and its mirror ML1/ML2 sit side by side in their rows. Right of the trunks, beside
the rows, the two MiM cells of kuwen/layout/mim_array.py, C_H (OUT) and C_R (REF), checked inside
this cell by both DRC decks and LVS. A cell's TOP pin rises on metal4 to a metal3 bar above both cells, its BOT
pin (VSS) falls to a metal3 bar below them; each bar runs left to its net's metal4 trunk.

Pins: metal4, the top ends of the pins' trunks, all on the cell's top edge (every pin's trunk runs up
to it), at the trunks' pitch in their order (rows.build sorts them: IBIAS OUT REF RST VDD VIN VSS).
PIN_EDGE names edge and layer for the tile.
"""
import io
import re

import hdl21 as h

from blocks.kuwen_pga.layout import mos_units
from kuwen.layout import magic, mim_array, rows

from . import generator as envdet_gen

CELL = "kuwen_envdet"
PINS = envdet_gen.PORTS
PEX = True                     # extracted with R and C for its own post-layout benches
PIN_EDGE = ("top", "metal4")
BAR = 180                      # bar pitch (metal3, 0.4 um wide)
SPACE = 1200                   # between the MiM cells (6 um)


def module():
    return envdet_gen.build()


def floorplan(mos):
    nf = ["MB", "MT", "MNB", "MI1", "MI2", "MRST1", "MRST2"]
    pf = ["ML1", "ML2", "MPB", "MCS", "MSW"]
    pr = sorted(n for n in mos if re.fullmatch(r"MR\d+", n))
    plan = [rows.Row([mos[n] for n in nf]), rows.Row([mos[n] for n in pf]), rows.Row([mos[n] for n in pr])]
    left = set(mos) - {u.name for r in plan for u in r.units}
    if left:
        raise ValueError(f"floor plan has no place for {sorted(left)}")
    return plan


def mim_cells(p=None):
    """The two MiM cells: cell -> (mim_array parameters, net of TOP)."""
    p = p or envdet_gen.load_params()
    out = {}
    for cell, key, net in ((f"{CELL}_ch", "c_hold", "OUT"), (f"{CELL}_cr", "c_ref", "REF")):
        nx, ny = mim_array.grid(p[key]["units"])
        out[cell] = (dict(side=p[key]["side"], nx=nx, ny=ny, cell=cell), net)
    return out


def layout(m=None):
    m = m or module()
    if tuple(m.ports) != PINS:
        raise ValueError(f"kuwen_envdet pins {tuple(m.ports)}, the layout expects {PINS}")
    kids = []
    for cell, (p, net) in mim_cells().items():
        mim_array.build(p)
        info = dict(magic.cell_info(cell), cell=cell)
        if set(info["pins"]) != {"TOP", "BOT"}:
            raise RuntimeError(f"{cell}: pins {sorted(info['pins'])}, expected TOP and BOT")
        kids.append((cell, net, info))

    def place(L, x0, y_top, tx, span):
        # beside the rows, not above them: the cells are taller than the three rows
        low_y = -400                                  # VSS bar below the cells
        y_base = low_y + 800
        x, placed = x0, []
        for cell, net, info in kids:
            bx0, by0, bx1, by1 = info["bbox"]
            L.tcl.append(f"box {x}i {y_base}i {x}i {y_base}i\ngetcell {cell}\nidentify X{cell}\n"
                         f"select cell X{cell}\nmove to {x}i {y_base}i\nselect clear")
            placed.append((net, info, x - bx0, y_base - by0))
            x += bx1 - bx0 + SPACE
        top = max(info["bbox"][3] + dy for _, info, _, dy in placed)
        high_y = {net: top + 600 + k * BAR for k, (net, *_rest) in enumerate(placed)}
        ends = {}
        for net, info, dx, dy in placed:
            for pin, n, by in (("TOP", net, high_y[net]), ("BOT", "VSS", low_y)):
                x0p, y0p, x1p, y1p, _ = info["pins"][pin]
                px, py = dx + (x0p + x1p) // 2, dy + (y0p + y1p) // 2
                L.rect("metal4", px - 40, min(py, by) - 40, px + 40, max(py, by) + 40)
                L.tcl.append(f"# {info['cell']} {pin} via")
                L.sq("via3", px, by, rows.V3)
                e = ends.setdefault((n, by), [px, px])
                e[0], e[1] = min(e[0], px), max(e[1], px)
        for (n, by), (a, b) in ends.items():
            L.rect("metal3", tx[n] - 40, by - 40, b + 40, by + 40)
            L.sq("via3", tx[n], by, rows.V3)
            s = span[n]
            s[0] = by if s[0] is None else min(s[0], by)
            s[1] = by if s[1] is None else max(s[1], by)
        # every pin's trunk runs up to the cell's top edge, where rows.build labels it
        edge = max(high_y.values()) + 400
        for n in PINS:
            span[n][1] = edge

    plan = floorplan(mos_units(m))
    return rows.build(CELL, plan, list(PINS), cap=place, trunks=("OUT", "REF", "VSS"), label_nets=True)


def tcl() -> str:
    """The MiM cells are read from their own build folders (each built first by `layout`)."""
    text = rows.tcl(layout())
    paths = "".join(f"addpath {magic.LAYOUT / c}\n" for c in mim_cells())
    return text.replace(f"load {CELL}\n", paths + f"load {CELL}\n", 1)


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist() -> str:
    buf = io.StringIO()
    h.netlist(module(), buf, fmt="spice")
    return buf.getvalue()
