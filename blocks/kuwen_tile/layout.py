"""kuwen_tile layout: the receiver's analog tile, every instance and connection read from the
co-simulation chain's netlist (blocks/kuwen_agc/chain.py `kuwen_agc_chain`, the same netlist LVS
compares with), every child cell built by its own block's layout generator and placed from its
read-back size and pins (magic.cell_info), so a child that grows moves its neighbours.

Floor plan, bottom to top (rows of cells, each row's pins facing the routing channel above it):

  row 0   xs1  kuwen_pga (stage 1)       xch1 kuwen_cl20p (OUT1's 20 pF hold cap)
  row 1   xs2  kuwen_pga (stage 2)       xch2 kuwen_cl20p (OUT2's hold cap)
  row 2   xptat, xbias, xref (kuwen_compref), xdet (kuwen_envdet), xsl xhi xlo (kuwen_comp)
  row 3   the AGC/correlator logic's region (DIGITAL), inside a p-tap guard ring on VSS

The hold caps stand at the right end of the stage rows: their bottom plates (VSS) face the row
below, their top plates are the stage outputs they load, and nothing sensitive runs under them.
The comparators, the only clocked cells, sit at the right end of row 2, under the logic and
farthest from the stages' inputs; the bias, reference string and detector lie between them and
the stages.

Routing. Each pin leaves its cell on a metal4 stub (up into the channel above its row, or down
into the channel below: the hold caps' bottom plates) to a metal3 track of its net; tracks of
nets that leave the channel run left to their net's metal4 trunk in the trunk column left of the
rows. One direction per metal (metal3 horizontal, metal4 vertical), one track per net and
channel, one trunk per net: clean by construction, which both DRC decks check.
Trunk order, left to right: the logic's nets (gain bits, clock, reset, decisions), then VSS and
VDD (2 um wide, a shield between the two groups), then the analog nets; in a channel the analog
tracks lie lowest, then the supplies, then the logic's tracks, so a gain bit or the clock never
runs beside VIN, OUT1, OUT2, the references or the bias currents: they only cross at right
angles on another metal. The tile's pins are the top ends of their trunks, on metal4.

Supplies: the analog VDD/VSS trunks serve every analog cell; the logic region keeps its own DVDD
and DVSS (its macro's power pins) up to the tile's pins.
"""
import re
from pathlib import Path

from blocks.kuwen_agc import chain
from blocks.kuwen_amp import hold_cap
from blocks.kuwen_comp import compref_layout, layout as comp_layout
from blocks.kuwen_envdet import layout as envdet_layout
from blocks.kuwen_pga import layout as pga_layout
from blocks.kuwen_ptat import layout as ptat_layout
from kuwen import BUILD, bench
from kuwen.layout import magic, rows

from . import bias_layout

CELL = "kuwen_tile"
HERE = Path(__file__).parent
CHAIN = BUILD / "netlist" / "kuwen_tile_chain.spice"

# cell -> its layout module (the builder and LVS netlist of each child)
MODULES = {"kuwen_pga": pga_layout, "kuwen_cl20p": hold_cap, "kuwen_ptat": ptat_layout,
           "kuwen_agc_bias": bias_layout, "kuwen_compref": compref_layout,
           "kuwen_envdet": envdet_layout, "kuwen_comp": comp_layout}
HOLD = {"ch1": "xch1", "ch2": "xch2"}          # chain's MiM unit prefixes -> hold cap instances
ROWS = (("xs1", "xch1"), ("xs2", "xch2"), ("xptat", "xbias", "xref", "xdet", "xsl", "xhi", "xlo"))
DOWN = {("kuwen_cl20p", "BOT")}                # pins that leave their cell downwards
# nets of the logic (gain bits, clocks, reset, decisions) and the supplies: the rest is analog
DIGITAL_NET = re.compile(r"^(G\d_\d+|CLK|RST|SLICE|HI|LO)$")
SUPPLY = ("VSS", "VDD")
SUPPLY_W = 400                                 # supply trunks 2 um wide
SPACE = 1600                                   # between cells in a row (8 um)
TRACK = 180                                    # metal3 track pitch (0.9 um), 0.4 um wide
TRUNK = 180
MARGIN = 500                                   # channel edge to first / last track
DIGITAL_BOX = (0, 0, 40000, 30000)             # the logic's region until its macro is placed (200 x 150 um)


# ---------------------------------------------------------------------------------------------
# the chain's netlist: instances, their cells and connections

def chain_netlist(path=CHAIN) -> Path:
    return chain.write(path)


def _subckt(text, name):
    m = re.search(rf"^\.subckt {name} (.*?)\n(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise RuntimeError(f"no subcircuit {name} in the chain netlist")
    return m.group(1).split(), [l for l in m.group(2).splitlines() if l and not l.startswith("*")]


def instances(path=None):
    """(tile pins, {instance: (cell, {cell pin: net})}) from kuwen_agc_chain, its stages flattened;
    each hold cap's 16 MiM units become one kuwen_cl20p (checked: count, side, plates)."""
    path = Path(path or chain_netlist())
    text = path.read_text()
    incl = "\n".join(Path(p).read_text() for p in re.findall(r"^\.include (\S+)", text, re.M))
    ports, body = _subckt(text, "kuwen_agc_chain")
    sports, sbody = _subckt(text, "kuwen_agc_stages")
    out = {}
    hold = {}
    for line in body:
        f = line.split()
        name, nets, cell = f[0], f[1:-1], f[-1]
        if cell == "kuwen_agc_stages":
            amap = dict(zip(sports, nets))
            for sl in sbody:
                g = sl.split()
                mm = re.match(r"x(ch\d)_\d+$", g[0])
                if mm:
                    top, bot = amap[g[1]], amap[g[2]]
                    side = float(re.search(r"w=(\S+)", sl).group(1))
                    hold.setdefault(mm.group(1), []).append((top, bot, side))
                    continue
                pins = chain.subckt_pins(incl + text, g[-1])
                out[g[0]] = (g[-1], dict(zip(pins, [amap[n] for n in g[1:-1]])))
            continue
        pins = chain.subckt_pins(incl + text, cell)
        if pins is None:
            raise RuntimeError(f"no subcircuit {cell} for {name}")
        out[name] = (cell, dict(zip(pins, nets)))
    cl = hold_cap.params()
    for k, units in hold.items():
        tops, bots, sides = {u[0] for u in units}, {u[1] for u in units}, {u[2] for u in units}
        if len(units) != cl["nx"] * cl["ny"] or len(tops) != 1 or len(bots) != 1 or sides != {cl["side"]}:
            raise RuntimeError(f"hold cap {k} in the chain is not kuwen_cl20p: {len(units)} units {sides}")
        out[HOLD[k]] = ("kuwen_cl20p", {"TOP": tops.pop(), "BOT": bots.pop()})
    return ports, out


# ---------------------------------------------------------------------------------------------
# floor plan and routing

def _kind(net):
    return 0 if net not in SUPPLY and not DIGITAL_NET.match(net) else (1 if net in SUPPLY else 2)


def plan(ports, insts, infos):
    """Placement and routing as Magic Tcl lines (rows.Layout), and the figures a report needs."""
    placed_all = {n for r in ROWS for n in r}
    if placed_all != set(insts):
        raise RuntimeError(f"floor plan and chain differ: {sorted(placed_all ^ set(insts))}")
    L = rows.Layout(CELL)
    # channel heights depend on the nets in them: first collect the stubs per channel
    stubs = []                   # (channel, net, x, pin y or None, inst, row)
    y = 0
    row_y = []
    geo = {}
    for r, names in enumerate(ROWS):
        x = 0
        for n in names:
            cell = insts[n][0]
            bx0, by0, bx1, by1 = infos[cell]["bbox"]
            geo[n] = (x - bx0, None, x, bx1 - bx0, by1 - by0)
            x += bx1 - bx0 + SPACE
        row_y.append(None)
    # nets per channel (channel c lies above row c; channel -1 below row 0)
    chan_nets = {}
    for r, names in enumerate(ROWS):
        for n in names:
            cell, pmap = insts[n]
            for pin, net in pmap.items():
                c = r - 1 if (cell, pin) in DOWN else r
                chan_nets.setdefault(c, set()).add(net)
    chans = sorted(chan_nets)
    seen = {}
    for c, nets in chan_nets.items():
        for net in nets:
            seen.setdefault(net, set()).add(c)
    digital = [n for n in ports if DIGITAL_NET.match(n)]
    trunk_nets = {n for n, cs in seen.items() if len(cs) > 1} | set(ports)
    order = (sorted((n for n in trunk_nets if _kind(n) == 2), key=_natural)
             + [n for n in SUPPLY if n in trunk_nets]
             + sorted((n for n in trunk_nets if _kind(n) == 0), key=_natural))
    # trunk x, right to left from the rows' left edge
    tx, tw, x = {}, {}, -1000
    for n in reversed(order):
        w = SUPPLY_W if n in SUPPLY else 80
        x -= w // 2
        tx[n], tw[n] = x, w
        x -= w // 2 + (TRUNK - 80)
    x_left = x - 600
    # vertical placement: channel -1, row 0, channel 0, row 1, ...
    y = 0
    chan_y = {}
    track = {}
    for c in [-1] + list(range(len(ROWS))):
        nets = sorted(chan_nets.get(c, ()), key=lambda n: (_kind(n), _natural(n)))
        chan_y[c] = y
        for k, n in enumerate(nets):
            track[(c, n)] = y + MARGIN + k * TRACK + TRACK // 2
        y += 2 * MARGIN + len(nets) * TRACK
        if c + 1 < len(ROWS):
            h = max(geo[n][4] for n in ROWS[c + 1])
            row_y[c + 1] = y
            y += h
    y_top_routing = y
    # place the cells (bottom of each cell's bbox on its row's base line)
    for r, names in enumerate(ROWS):
        for n in names:
            cell = insts[n][0]
            bx0, by0, _, _ = infos[cell]["bbox"]
            dx, _, x0, w, h = geo[n]
            dy = row_y[r] - by0
            geo[n] = (dx, dy, x0, w, h)
            L.tcl.append(f"box {x0}i {row_y[r]}i {x0}i {row_y[r]}i\ngetcell {cell}\nidentify {n}\n"
                         f"select cell {n}\nmove to {x0}i {row_y[r]}i\nselect clear")
    # stubs and tracks
    ends = {}
    vstubs = []
    for r, names in enumerate(ROWS):
        for n in names:
            cell, pmap = insts[n]
            dx, dy, x0, w, h = geo[n]
            for pin, net in pmap.items():
                px0, py0, px1, py1, layer = infos[cell]["pins"][pin]
                if layer != "metal4":
                    raise RuntimeError(f"{cell}.{pin} is on {layer}; the tile routes metal4 pins")
                px, py = dx + (px0 + px1) // 2, dy + (py0 + py1) // 2
                c = r - 1 if (cell, pin) in DOWN else r
                ty = track[(c, net)]
                L.rect("metal4", px - 40, min(py, ty) - 40, px + 40, max(py, ty) + 40)
                L.sq("via3", px, ty, rows.V3)
                vstubs.append((px, min(py, ty), max(py, ty), net, f"{n}.{pin}"))
                e = ends.setdefault((c, net), [px, px])
                e[0], e[1] = min(e[0], px), max(e[1], px)
    _check_stubs(vstubs)
    span = {n: [None, None] for n in order}
    for (c, net), (a, b) in ends.items():
        ty = track[(c, net)]
        if net in tx:
            a = tx[net]
            L.sq("via3", tx[net], ty, rows.V3 if net not in SUPPLY else 64)
            s = span[net]
            s[0] = ty if s[0] is None else min(s[0], ty)
            s[1] = ty if s[1] is None else max(s[1], ty)
        L.rect("metal3", a - 40, ty - 40, b + 40, ty + 40)
        if net not in ports:
            L.tcl.append(f"box {b - 40}i {ty - 40}i {b + 40}i {ty + 40}i\nlabel {net} c metal3")
    # the logic's region above the last channel, in its guard ring
    dx0, dy0, dx1, dy1 = DIGITAL_BOX
    gx0, gy0 = 0, y_top_routing + 1000
    region = (gx0 + dx0, gy0 + dy0, gx0 + dx1, gy0 + dy1)
    ring = _guard_ring(L, region, tx["VSS"], span)
    top_all = ring[3] + 600
    for n in order:
        a, b = span[n]
        if a is None:                 # a tile pin with no track yet (its logic is not placed)
            a = b = y_top_routing
        hi = top_all if n in ports else b
        w = tw[n]
        L.rect("metal4", tx[n] - w // 2, a - 40, tx[n] + w // 2, hi + 40)
        if n in ports:
            L.tcl.append(f"box {tx[n] - 40}i {hi - 40}i {tx[n] + 40}i {hi + 40}i\nlabel {n} c metal4\n"
                         f"port make\nport index {ports.index(n) + 1}")
    right = max(geo[n][2] + geo[n][3] for n in geo)
    L.bbox = (x_left, -600, max(right, region[2]) + 600, top_all)
    return L, dict(rows=row_y, channels=chan_y, trunks=order, region=region, ring=ring,
                   geo=geo, top=top_all, digital=digital)


def _natural(n):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", n)]


def _check_stubs(vs):
    """No two metal4 stubs of different nets closer than the metal4 spacing (0.3 um)."""
    vs = sorted(vs)
    for i, (x, a, b, net, who) in enumerate(vs):
        for x2, a2, b2, net2, who2 in vs[i + 1:]:
            if x2 - x >= 80 + 60:
                break
            if net2 != net and a2 <= b + 100 and a <= b2 + 100:
                raise RuntimeError(f"metal4 stubs of {who} and {who2} collide at x {x}")


def _guard_ring(L, box, vss_x, span):
    """A p-tap ring (psubdiff, li, metal1) around the logic's region, 2 um outside it, tied to the
    analog VSS trunk at its lower left corner by a via stack and a metal3 bar: the substrate
    currents of the logic's switching are collected before they reach the analog rows."""
    x0, y0, x1, y1 = box[0] - 400, box[1] - 400, box[2] + 400, box[3] + 400
    L.tcl.append("# guard ring begin")
    for (a, b, c, d) in ((x0, y0, x1, y0 + 58), (x0, y1 - 58, x1, y1),
                         (x0, y0, x0 + 58, y1), (x1 - 58, y0, x1, y1)):
        L.rect("psubdiff", a, b, c, d)
        L.rect("locali", a, b, c, d)
        L.rect("metal1", a, b, c, d)
    for (a, b, c, d) in ((x0 + 150, y0 + 12, x1 - 150, y0 + 46), (x0 + 150, y1 - 46, x1 - 150, y1 - 12),
                         (x0 + 12, y0 + 150, x0 + 46, y1 - 150), (x1 - 46, y0 + 150, x1 - 12, y1 - 150)):
        L.rect("psubdiffcont", a, b, c, d)
        L.rect("viali", a, b, c, d)
    sy = y0 + 400
    L.sq("via1", x0 + 29, sy, rows.V1)
    L.sq("metal2", x0 + 29, sy, 80)
    L.sq("via2", x0 + 29, sy, rows.V2)
    L.rect("metal3", vss_x - 40, sy - 40, x0 + 69, sy + 40)
    L.sq("via3", vss_x, sy, rows.V3)
    L.tcl.append("# guard ring end")
    s = span["VSS"]
    s[1] = max(s[1], sy)
    return (x0, y0, x1, y1)


# ---------------------------------------------------------------------------------------------

def children(insts):
    return sorted({cell for cell, _ in insts.values()})


def layout(path=None):
    ports, insts = instances(path)
    infos = {}
    for cell in children(insts):
        MODULES[cell].build()
        infos[cell] = magic.cell_info(cell)
        missing = {p for n, (c, pm) in insts.items() if c == cell for p in pm} - set(infos[cell]["pins"])
        if missing:
            raise RuntimeError(f"{cell}: pins {sorted(missing)} not found in its layout")
    L, fig = plan(ports, insts, infos)
    return L, fig, ports, insts


def tcl(path=None) -> str:
    """The children are read from the GDS their own flows wrote and checked (their .mag files are
    rewritten by the sessions of the cells that place them, and Magic's .mag round trip moved
    kuwen_amp's MiM cells by one internal unit: a 5 nm sliver that both decks flag)."""
    L, _, _, insts = layout(path)
    reads = "gds noduplicates true\n" + "".join(
        f"gds read {(magic.LAYOUT / c / (c + '.gds')).resolve()}\n" for c in children(insts))
    return "\n".join(["# generated by blocks/kuwen_tile/layout.py", reads + f"load {CELL}", "snap internal"]
                     + L.tcl + ["select top cell", f"writeall force {CELL}", f"gds write {CELL}.gds", ""])


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def _subckts(text):
    """[(name, block text)] of every subcircuit in a netlist."""
    return [(m.group(1).lower(), m.group(0)) for m in
            re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I)]


def schematic_netlist(path=None) -> str:
    """What LVS compares the tile with: every child's own LVS netlist (each subcircuit once) and the
    top cell kuwen_tile, the chain kuwen_agc_chain with its stages flattened and each hold cap's MiM
    units as one kuwen_cl20p."""
    ports, insts = instances(path)
    seen, out = set(), []
    for cell in children(insts):
        for name, block in _subckts(MODULES[cell].schematic_netlist()):
            if name not in seen:
                seen.add(name)
                out.append(block)
    texts = "\n".join(out)
    top = [f".subckt {CELL} {' '.join(ports)}"]
    for n, (cell, pmap) in sorted(insts.items()):
        pins = chain.subckt_pins(texts, cell)
        top.append(f"x{n.lstrip('x')} " + " ".join(pmap[p] for p in pins) + f" {cell}")
    return "\n".join(out + top + [".ends", ""])
