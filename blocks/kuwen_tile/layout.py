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

import yaml

from blocks.kuwen_agc import chain
from blocks.kuwen_amp import hold_cap
from blocks.kuwen_comp import compref_layout, layout as comp_layout
from blocks.kuwen_envdet import layout as envdet_layout
from blocks.kuwen_pga import layout as pga_layout
from blocks.kuwen_ptat import layout as ptat_layout
from kuwen import BUILD, logic_macro
from kuwen.layout import magic, rows

from . import bias_layout

CELL = "kuwen_tile"
PINS = tuple(yaml.safe_load((Path(__file__).parent / "spec.yaml").read_text())["pins"])
DENSITY = True                  # DRC includes the kit's density window (kuwen/layout/fill.py)
FIGURES = True                  # DRC, LVS, density and areas are rows of the spec (bench layout_figures)
HERE = Path(__file__).parent
CHAIN = BUILD / "netlist" / "kuwen_tile_chain.spice"

# cell -> its layout module (the builder and LVS netlist of each child)
MODULES = {"kuwen_pga": pga_layout, "kuwen_cl20p": hold_cap, "kuwen_ptat": ptat_layout,
           "kuwen_agc_bias": bias_layout, "kuwen_compref": compref_layout,
           "kuwen_envdet": envdet_layout, "kuwen_comp": comp_layout}
HOLD = {"ch1": "xch1", "ch2": "xch2"}          # chain's MiM unit prefixes -> hold cap instances
# the empty row gives the logic's pins a channel of their own: no analog pin rises into it, and the
# logic's nets reach the comparators and the stages only through the trunk column
ROWS = (("xs1", "xch1"), ("xs2", "xch2"), ("xsl", "xhi", "xlo", "xdet", "xref", "xbias", "xptat"), (),
        ("xlogic",))
LOGIC = "xlogic"                               # the AGC/correlator macro (kuwen/logic_macro.py, helper flow)
LOGIC_CELL = "kuwen_agc"
LOGIC_GAP = 1200                               # channel top to the macro's edge: ring and via stacks (6 um)
DOWN = {("kuwen_cl20p", "BOT")}                # pins that leave their cell downwards
# nets of the logic (gain bits, clocks, reset, decisions) and the supplies: the rest is analog
DIGITAL_NET = re.compile(r"^(G\d_\d+|CLK|RST|SLICE|HI|LO|DVDD|DVSS|clk|rst_n|wake.*|bit_.*|gain_idx.*)$")
SUPPLY = ("VSS", "VDD")
DIGITAL_SUPPLY = ("DVDD", "DVSS")              # the logic's own supply and ground, tile pins of their own
SUPPLY_W = 400                                 # supply trunks 2 um wide
SPACE = 1600                                   # between cells in a row (8 um)
TRACK = 180                                    # metal3 track pitch (0.9 um), 0.4 um wide
TRUNK = 180
MARGIN = 500                                   # channel edge to first / last track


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
    # the logic: its chain-side pins join the chain's nets, the rest (clock, reset, wake code, wake
    # and status) and its supplies DVDD/DVSS are the tile's pins
    m = logic_macro_views()
    lmap = {}
    for pin in m["pins"]:
        lmap[pin] = LOGIC_NETS.get(pin, pin)
    for sup in m["supplies"]:
        lmap[sup] = sup
    missing = {v for v in LOGIC_NETS.values()} - {v for v in lmap.values()}
    if missing:
        raise RuntimeError(f"the logic macro has no pins for {sorted(missing)}")
    out[LOGIC] = (LOGIC_CELL, lmap)
    inner = set(LOGIC_NETS.values())
    tile_ports = [p for p in ports if p not in inner] + list(DIGITAL_SUPPLY) + sorted(
        (p for p in m["pins"] if p not in LOGIC_NETS), key=_natural)
    return tile_ports, out


# the logic's pins that the chain's nets meet (the rest are the tile's own pins)
LOGIC_NETS = {"slice": "SLICE", "lvl_hi": "HI", "lvl_lo": "LO", "comp_clk": "CLK", "det_rst": "RST",
              **{f"g{s}[{k}]": f"G{s}_{k}" for s in (1, 2) for k in range(6)}}


def logic_macro_views() -> dict:
    """The logic macro's views (kuwen/logic_macro.py), its place and route run first when a clean
    tree has none (the macro's own flow, `make logic-macro`)."""
    if not Path(logic_macro.paths()["json"]).is_file():
        logic_macro.pnr()
    return logic_macro.macro()


def macro_info():
    """The logic macro's bounding box (Magic, internal units, read from its GDS) and pins: signal
    pins on metal2 at one edge, supply stripes on metal4 (kuwen/logic_macro.py macro())."""
    m = logic_macro_views()
    gds = m["paths"]["gds"]
    out = magic.run(f"gds read {Path(gds).resolve()}\nload {LOGIC_CELL}\nselect top cell\n"
                    f"puts \"KUWEN_BBOX [box values]\"\n", BUILD / "layout" / "tile_macro_info", "info")
    bb = tuple(int(v) for v in re.search(r"KUWEN_BBOX (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out).groups())
    U = 200
    pins = {}
    for n, p in m["pins"].items():
        x0, y0, x1, y1 = (int(round(v * U)) for v in p["rect"])
        pins[n] = (x0, y0, x1, y1, {"met2": "metal2", "met3": "metal3"}.get(p["layer"], p["layer"]))
    stripes = {n: [(int(round(a * U)), int(round(b * U))) for a, b in sup["stripes"]]
               for n, sup in m["supplies"].items()}
    return {"bbox": bb, "pins": pins, "stripes": stripes, "edge": {p["edge"] for p in m["pins"].values()}}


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
    # channel heights depend on the nets in them: first the cells' x in their rows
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
                c = r - 1 if (cell, pin) in DOWN or n == LOGIC else r
                chan_nets.setdefault(c, set()).add(net)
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
        w = SUPPLY_W if n in SUPPLY + DIGITAL_SUPPLY else 80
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
            if LOGIC in ROWS[c + 1]:
                y += LOGIC_GAP
            h = max((geo[n][4] for n in ROWS[c + 1]), default=0)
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
            # the logic macro upside down: its pins (its north edge) face the channel below it
            flip = "upsidedown\n" if n == LOGIC else ""
            L.tcl.append(f"box {x0}i {row_y[r]}i {x0}i {row_y[r]}i\ngetcell {cell}\nidentify {n}\n"
                         f"select cell {n}\n{flip}move to {x0}i {row_y[r]}i\nselect clear")
    # stubs and tracks
    ends = {}
    vstubs = []
    stub_at = {}
    for r, names in enumerate(ROWS):
        for n in names:
            cell, pmap = insts[n]
            dx, dy, x0, w, h = geo[n]
            if n == LOGIC:
                _route_logic(L, n, infos[cell], pmap, geo[n], row_y[r], track, r - 1, vstubs, stub_at, ends)
                continue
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
                stub_at[(n, pin)] = (px, ty)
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
            L.tcl.append(f"box {b - 40}i {ty - 40}i {b + 40}i {ty + 40}i\nlabel {{{net}}} c metal3")
    # the logic's guard ring, tied to DVSS
    _, _, lx0, lw, lh = geo[LOGIC]
    region = (lx0, row_y[ROWS.index((LOGIC,))], lx0 + lw, row_y[ROWS.index((LOGIC,))] + lh)
    ring = _guard_ring(L, region, tx["DVSS"], span, "DVSS")
    top_all = ring[3] + 600
    for n in order:
        a, b = span[n]
        if a is None:                 # a tile pin with no track yet (its logic is not placed)
            a = b = y_top_routing
        hi = top_all if n in ports else b
        w = tw[n]
        L.rect("metal4", tx[n] - w // 2, a - 40, tx[n] + w // 2, hi + 40)
        if n in ports:
            L.tcl.append(f"box {tx[n] - 40}i {hi - 40}i {tx[n] + 40}i {hi + 40}i\nlabel {{{n}}} c metal4\n"
                         f"port make\nport index {ports.index(n) + 1}")
    right = max(geo[n][2] + geo[n][3] for n in geo)
    L.bbox = (x_left, -600, max(right, region[2]) + 600, top_all)
    return L, dict(rows=row_y, channels=chan_y, trunks=order, region=region, ring=ring,
                   geo=geo, top=top_all, digital=digital,
                   stubs=stub_at, trunk_x=tx)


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


def _route_logic(L, n, info, pmap, g, base, track, c, vstubs, stub_at, ends):
    """The macro's pins (metal2, at its lower edge once flipped) run on down on metal2 past its guard
    ring to a via stack (metal2-3-4) 4 um below the macro, then a metal4 stub to the net's track in
    the channel below; each supply stripe (metal4) reaches its track by a metal4 stub from the
    macro's edge, at a point of the stripe clear of the signal stubs."""
    dx, dy, x0, w, h = g
    bx0, by0, bx1, by1 = info["bbox"]
    yv = base - 800
    sig_x = []
    for pin, net in pmap.items():
        if pin in info["stripes"]:
            continue
        px0, py0, px1, py1, layer = info["pins"][pin]
        if layer != "metal2":
            raise RuntimeError(f"{LOGIC_CELL}.{pin} is on {layer}; the tile expects metal2 pins")
        px = x0 + (px0 + px1) // 2 - bx0
        ytop = base + (by1 - py0)              # the flipped pin's far end inside the macro
        L.rect("metal2", px - 14, yv, px + 14, ytop)
        L.sq("metal2", px, yv, 80)
        L.sq("via2", px, yv, rows.V2)
        L.sq("metal3", px, yv, 110)             # 0.3 um2, the metal3 minimum area (m3.6)
        L.sq("via3", px, yv, rows.V3)
        L.sq("metal4", px, yv, 80)
        ty = track[(c, net)]
        L.rect("metal4", px - 40, ty - 40, px + 40, yv + 40)
        L.sq("via3", px, ty, rows.V3)
        vstubs.append((px, ty, yv, net, f"{n}.{pin}"))
        stub_at[(n, pin)] = (px, ty)
        sig_x.append(px)
        e = ends.setdefault((c, net), [px, px])
        e[0], e[1] = min(e[0], px), max(e[1], px)
    # A stripe may lie over a pin's column (the pins are at a fixed pitch, the stripes where the
    # macro's power grid puts them): the supply leaves the stripe on metal4 just below the macro's
    # edge, above the signals' via stacks, and jogs to the middle of the widest gap between two
    # signal columns near the stripe before it runs down to its track.
    cols = sorted(sig_x)
    gaps = [((p + q) // 2, q - p) for p, q in zip(cols, cols[1:])]
    yj = base - 300
    for sup, stripes in info["stripes"].items():
        net = pmap[sup]
        ty = track[(c, net)]
        for a, b in stripes:
            xs = [x0 - bx0 + v for v in range(a + 60, b - 59, 10)]
            sx = max(xs, key=lambda v: min((abs(v - q) for q in sig_x), default=1e9))
            clear = min((abs(sx - q) for q in sig_x), default=1e9)
            px = sx
            if clear < 80 + 60 + 40 and gaps:
                px = min((g for g, d in gaps if d >= 2 * (80 + 60) + 80),
                         key=lambda g: abs(g - sx), default=sx)
                L.rect("metal4", min(sx, px) - 40, yj - 40, max(sx, px) + 40, yj + 40)
                L.rect("metal4", sx - 40, yj - 40, sx + 40, base + 100)
                L.rect("metal4", px - 40, ty - 40, px + 40, yj + 40)
                vstubs.append((px, ty, yj, net, f"{n}.{sup}"))
            else:
                L.rect("metal4", px - 40, ty - 40, px + 40, base + 100)
                vstubs.append((px, ty, base, net, f"{n}.{sup}"))
            L.sq("via3", px, ty, rows.V3)
            e = ends.setdefault((c, net), [px, px])
            e[0], e[1] = min(e[0], px), max(e[1], px)


def _guard_ring(L, box, vss_x, span, net="VSS"):
    """A p-tap ring (psubdiff, li, metal1) around the logic's region, 2 um outside it, tied to the
    logic's ground trunk at its lower left corner by a via stack and a metal3 bar: the substrate
    currents of the logic's switching are collected into its own ground before they reach the
    analog rows."""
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
    # the substrate inside the ring is the logic's: Magic's isosub (the kit's SUBCUT layer, GDS
    # 81/53) marks it, so extraction sees the logic's taps on a substrate node of their own (DVSS)
    # and the analog taps on the common one (VSS). In silicon both are one p-substrate, joined
    # through its resistance; the ring, on DVSS, takes the logic's substrate current first.
    L.rect("isosub", x0 - 200, y0 - 200, x1 + 200, y1 + 200)
    L.tcl.append("# guard ring end")
    s = span[net]
    s[1] = max(s[1], sy)
    return (x0, y0, x1, y1)


# ---------------------------------------------------------------------------------------------

def gds_of(cell) -> Path:
    if cell == LOGIC_CELL:
        return Path(logic_macro.paths()["gds"]).resolve()
    return (magic.LAYOUT / cell / (cell + ".gds")).resolve()


_BUILT = set()


def children(insts):
    return sorted({cell for cell, _ in insts.values()})


def layout(path=None):
    ports, insts = instances(path)
    infos = {}
    for cell in children(insts):
        if cell == LOGIC_CELL:
            infos[cell] = macro_info()
            continue
        if cell not in _BUILT:                 # each child built once per run (its own generator)
            MODULES[cell].build()
            _BUILT.add(cell)
        infos[cell] = magic.cell_info(cell)
        missing = {p for n, (c, pm) in insts.items() if c == cell for p in pm} - set(infos[cell]["pins"])
        if missing:
            raise RuntimeError(f"{cell}: pins {sorted(missing)} not found in its layout")
    if tuple(ports) != PINS:
        raise RuntimeError(f"the chain's pins and DVDD, DVSS {ports} are not the spec's {PINS}")
    L, fig = plan(ports, insts, infos)
    return L, fig, ports, insts


def tcl(path=None) -> str:
    """The drawn tile (no fill), written once as kuwen_tile_nofill.gds: a second `gds write` in the
    same session dropped the kit resistors' marker layer (79/20) from the cells read from the
    children's GDS. The children are read from the GDS their own flows wrote and checked (their
    .mag files are rewritten by the sessions of the cells that place them, and Magic's .mag round
    trip moved kuwen_amp's MiM cells by one internal unit: a 5 nm sliver that both decks flag)."""
    L, _, _, insts = layout(path)
    # the logic macro read-only: Magic writes its cells' original GDS back unchanged (read and
    # written again through Magic's own layers, the kit's cells came out with npc, nsdm and hvtp
    # slivers that the KLayout deck flags)
    reads = "gds noduplicates true\n" + "".join(
        (f"gds readonly true\ngds read {gds_of(c)}\ngds readonly false\n" if c == LOGIC_CELL else
         f"gds read {gds_of(c)}\n") for c in sorted(children(insts), key=lambda c: c == LOGIC_CELL))
    return "\n".join(["# generated by blocks/kuwen_tile/layout.py", reads + f"load {CELL}", "snap internal"]
                      + L.tcl + ["select top cell", f"writeall force {CELL}", "select top cell",
                                 f"gds write {CELL}_nofill.gds", ""])


def build(script=None, wd=None, fill=True) -> dict:
    """The tile drawn by Magic (gds_nofill), and with the kit's fill (gds: kuwen/layout/fill.py,
    the fill reused while the drawn tile is unchanged)."""
    wd = Path(wd or magic.LAYOUT / CELL)
    wd.mkdir(parents=True, exist_ok=True)
    (wd / f"{CELL}_nofill.gds").unlink(missing_ok=True)
    out = magic.run(script or tcl(), wd, CELL)
    nofill = wd / f"{CELL}_nofill.gds"
    if not nofill.is_file():
        raise RuntimeError(f"Magic wrote no {nofill}; see {wd / (CELL + '.out')}\n{out[-2000:]}")
    gds = wd / f"{CELL}.gds"
    gds.unlink(missing_ok=True)
    if fill:
        from kuwen.layout import fill as fill_mod
        fill_mod.add_fill(nofill, CELL, gds, wd)
    return {"cell": CELL, "gds": gds if fill else nofill, "gds_nofill": nofill}


def _subckts(text):
    """[(name, block text)] of every subcircuit in a netlist."""
    return [(m.group(1).lower(), m.group(0)) for m in
            re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b.*?$", text, re.M | re.S | re.I)]


def analog_netlist(insts) -> str:
    """Every analog child's own LVS netlist, each subcircuit once."""
    seen, out = set(), []
    for cell in children(insts):
        if cell == LOGIC_CELL:
            continue
        for name, block in _subckts(MODULES[cell].schematic_netlist()):
            if name not in seen:
                seen.add(name)
                out.append(block)
    return "\n".join(out) + "\n"


def _verilog_ports(text, module):
    """[(port, width)] of a Verilog module, in its header's order."""
    head = re.search(rf"module {module}\s*\((.*?)\);", text, re.S).group(1)
    names = [p.strip() for p in head.split(",")]
    widths = {}
    for m in re.finditer(r"^\s*(?:input|output|inout)\s*(?:\[(\d+):(\d+)\])?\s*([^;]+);", text, re.M):
        w = abs(int(m.group(1)) - int(m.group(2))) + 1 if m.group(1) else 1
        for n in m.group(3).split(","):
            widths.setdefault(n.strip(), w)
    return [(n, widths[n]) for n in names]


def _buses(ports):
    """Tile pins grouped: [(name, width or None)] in order, 'wake_code[3]' bits as one bus."""
    out, seen = [], {}
    for p in ports:
        m = re.fullmatch(r"(\w+)\[(\d+)\]", p)
        if m:
            seen.setdefault(m.group(1), []).append(int(m.group(2)))
            if m.group(1) not in [o[0] for o in out]:
                out.append((m.group(1), None))
        else:
            out.append((p, None))
    return [(n, max(seen[n]) + 1 if n in seen else None) for n, _ in out]


def top_verilog(ports, insts) -> str:
    """The tile's top cell as structural Verilog for netgen (named connections, so the logic
    macro's buses and the analog subcircuits' pins are joined by name, not by position)."""
    macro_text = Path(logic_macro.paths()["netlist_powered"]).read_text()
    L = [f"module {CELL} ({', '.join(n for n, _ in _buses(ports))});"]
    for n, w in _buses(ports):
        L.append(f"  inout {f'[{w - 1}:0] ' if w else ''}{n};")
    nets = sorted({v for _, pm in insts.values() for v in pm.values()} - set(ports))
    L += [f"  wire {n};" for n in nets]
    spice = analog_netlist(insts)
    for name, (cell, pmap) in sorted(insts.items()):
        if cell == LOGIC_CELL:
            conns = []
            for port, w in _verilog_ports(macro_text, LOGIC_CELL):
                if w == 1:
                    conns.append(f".{port}({pmap[port]})")
                else:
                    conns.append(f".{port}({{{', '.join(pmap[f'{port}[{k}]'] for k in reversed(range(w)))}}})")
        else:
            conns = [f".{p}({pmap[p]})" for p in chain.subckt_pins(spice, cell)]
        L.append(f"  {cell} {name} ({', '.join(conns)});")
    return "\n".join(L + ["endmodule", ""])


def schematic_netlist(path=None) -> str:
    """The analog part of what LVS compares the tile with (every child's own LVS netlist, each
    subcircuit once); lvs_compare adds the logic macro's powered Verilog over the kit's cells and
    the top cell (top_verilog): the chain kuwen_agc_chain with its stages flattened, each hold cap's
    MiM units one kuwen_cl20p, and the macro."""
    _, insts = instances(path)
    return analog_netlist(insts)


def lvs_compare(layout_net, wd) -> dict:
    """netgen with the kit's setup: the tile's extraction against the kit's sky130_fd_sc_hd SPICE,
    the macro's powered netlist, the analog cells' netlists and the top cell."""
    from kuwen import pdk
    ports, insts = instances()
    wd = Path(wd)
    (wd / "analog.spice").write_text(analog_netlist(insts))
    (wd / "top.v").write_text(top_verilog(ports, insts))
    setup = pdk.pdk_root() / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    rep = wd / "lvs.report"
    script = wd / "lvs.tcl"
    script.write_text(f"""set c1 [readnet spice {layout_net}]
set c2 [readnet spice {logic_macro.kit_cells() / 'spice' / 'sky130_fd_sc_hd.spice'}]
readnet verilog {Path(logic_macro.paths()['netlist_powered']).resolve()} $c2
readnet spice {wd / 'analog.spice'} $c2
readnet verilog {wd / 'top.v'} $c2
lvs "$c1 {CELL}" "$c2 {CELL}" {setup} {rep}
quit
""")
    import subprocess
    p = subprocess.run(["netgen", "-batch", "source", str(script)], cwd=wd, capture_output=True, text=True,
                       timeout=1800)
    (wd / "netgen.out").write_text(p.stdout + p.stderr)
    text = rep.read_text() if rep.is_file() else ""
    final = text.rsplit("Final result:", 1)[-1] if "Final result:" in text else ""
    unique = "Circuits match uniquely." in final
    prop = "Property errors were found." in text
    return {"cell": CELL, "match": unique and not prop, "unique": unique, "property_errors": prop,
            "report": str(rep)}


def area_figures(tile_mm2) -> dict:
    """Each cell's own bounding box, their sum over the tile's instances, and the tile against it
    (make layout writes them with the tile's area)."""
    _, insts = instances()
    per = {}
    for n, (cell, _) in insts.items():
        x0, y0, x1, y1 = (macro_info() if cell == LOGIC_CELL else magic.cell_info(cell))["bbox"]
        per.setdefault(cell, [0, (x1 - x0) * (y1 - y0) * 25e-12])   # 5 nm units -> mm2
        per[cell][0] += 1
    total = sum(k * a for k, a in per.values())
    out = {f"area_cell_{c}": a for c, (k, a) in per.items()}
    out.update({f"count_cell_{c}": k for c, (k, a) in per.items()})
    out.update(area_cells_sum=total, area_overhead=tile_mm2 / total)
    return out


NETLIST = BUILD / "netlist" / "kuwen_tile.spice"


def spice_top(ports, insts) -> str:
    """The tile's top cell in SPICE: the analog cells by their subcircuits' pin order, the logic
    macro by its Verilog module's ports, buses expanded MSB first (its subcircuit is the powered
    Verilog netlist over the kit's cells, which LVS reads as Verilog: lvs_compare)."""
    spice = analog_netlist(insts)
    macro_text = Path(logic_macro.paths()["netlist_powered"]).read_text()
    L = [f".subckt {CELL} {' '.join(ports)}"]
    for name, (cell, pmap) in sorted(insts.items()):
        if cell == LOGIC_CELL:
            nets = []
            for port, w in _verilog_ports(macro_text, LOGIC_CELL):
                nets += [pmap[port]] if w == 1 else [pmap[f"{port}[{k}]"] for k in reversed(range(w))]
        else:
            nets = [pmap[p] for p in chain.subckt_pins(spice, cell)]
        L.append(f"{name} {' '.join(nets)} {cell}")
    return "\n".join(L + [f".ends {CELL}", ""])


def write_netlist(path=NETLIST) -> Path:
    """The tile's netlist: the analog cells' LVS netlists and the top cell (spice_top)."""
    ports, insts = instances()
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(analog_netlist(insts) + spice_top(ports, insts))
    return path


# ---------------------------------------------------------------------------------------------
# R+C extraction of the tile's analog part, for the co-simulation (the logic runs there as its
# Verilog through d_cosim, so the macro is taken out and its nets become ports)

PEX_TAG = "kuwen_tile_analog"


def chain_pins(path=None) -> list:
    """kuwen_agc_chain's pins, in its subcircuit's order (what the co-simulation instantiates)."""
    return _subckt(Path(path or chain_netlist()).read_text(), "kuwen_agc_chain")[0]


def pex_analog(gds_nofill=None) -> dict:
    """The drawn tile without its logic macro, flattened and extracted with R, C and coupling
    (kuwen/layout/pex.py, the blocks' own extraction), the chain's pins made ports with the
    chain's order first; then build/pex/kuwen_agc_chain_tile.rcx.spice: the subcircuit
    kuwen_agc_chain (the chain's pins) over the extracted tile, its other pins (the logic's
    supply, clock, reset and wake pins, wired to nothing once the macro is out) left as its own
    nodes."""
    from kuwen.layout import pex
    gds_nofill = gds_nofill or build(fill=False)["gds_nofill"]
    pins = chain_pins()
    hier = f"select cell {LOGIC}\ndelete\nselect clear"
    # each chain pin that is not a tile pin (the logic's nets: gain bits, clock, reset, decisions)
    # gets a port on its metal3 track's label, where the tile's router named the net
    from kuwen.layout import gds as gdsx
    at = {}
    for layer, _, x, y, s in gdsx.texts(gds_nofill, CELL):
        if layer == 70 and s not in at:
            at[s] = (round(x / gdsx.UM), round(y / gdsx.UM))
    inner = [p for p in pins if p not in PINS]
    missing = [p for p in inner if p not in at]
    if missing:
        raise RuntimeError(f"no metal3 label for the chain's nets {missing} in {gds_nofill}")
    flat = "\n".join(f"box {at[p][0] - 10}i {at[p][1] - 10}i {at[p][0] + 10}i {at[p][1] + 10}i\n"
                     f"label {{{p}}} c metal3\nport make\nport index {1000 + i}" for i, p in enumerate(inner))
    # the supplies stay single nodes, as in the blocks' own extraction; DVSS with them: with the
    # macro out and the tile flat, Magic joins it to VSS through the substrate ("Ports DVSS and VSS
    # are electrically shorted"), and its resistor network would be the analog ground's
    r = pex.run(gds_nofill, CELL, None, tag=PEX_TAG, hier=hier, flat=flat,
                ignore=pex.SUPPLIES + DIGITAL_SUPPLY)
    return wrap_chain(r)


def pex_run(built) -> dict:
    """`make -C blocks/kuwen_tile pex` (kuwen/layout/flow.py): pex_analog of the built tile, and the
    operating point of the extracted chain beside the schematic's (pex_op)."""
    r = pex_analog(built["gds_nofill"])
    op = pex_op(r["wrapper"])
    for tag, v in op.items():
        print(f"kuwen_agc_chain {tag}: " + ", ".join(f"{k} {x:.4g}" for k, x in v.items()))
    return dict(r, op=op)


def wrap_chain(r) -> dict:
    """build/pex/kuwen_agc_chain_tile.rcx.spice: the extracted tile under kuwen_agc_chain's name and
    pins; DVSS on VSS (one node in this extraction), the logic's other pins its own nodes."""
    pins = chain_pins()
    text = Path(r["netlist"]).read_text()
    head = re.search(rf"^\.subckt {CELL} (.*?)\n(?!\+)", text, re.M | re.S).group(1)
    got = head.replace("\n+", " ").split()
    missing = [p for p in pins if p not in got]
    if missing:
        raise RuntimeError(f"{r['netlist']}: the chain's pins {missing} are not ports of the extraction")
    wrap = BUILD / "pex" / "kuwen_agc_chain_tile.rcx.spice"
    conn = [p if p in pins else ("VSS" if p == "DVSS" else f"tile_{re.sub(r'[^A-Za-z0-9_]', '_', p)}")
            for p in got]
    wrap.write_text(text + f"\n.subckt kuwen_agc_chain {' '.join(pins)}\nxtile {' '.join(conn)} {CELL}\n"
                    f".ends kuwen_agc_chain\n")
    return dict(r, wrapper=wrap, ports=got)


def pex_op(netlist=None) -> dict:
    """The DC operating point of kuwen_agc_chain from the extracted tile (wrap_chain) beside the
    schematic chain's, in one bench: supplies 1.8 V / 0, VIN at 0.9 V, every gain bit, CLK and RST
    low (a check that the extracted netlist is the circuit, not a spec figure). {netlist: {node: V,
    'i_vdd': A}}."""
    import subprocess
    from kuwen import pdk
    netlist = Path(netlist or BUILD / "pex" / "kuwen_agc_chain_tile.rcx.spice")
    wd = BUILD / "pex" / "kuwen_tile_op"
    wd.mkdir(parents=True, exist_ok=True)
    pins = chain_pins()
    low = [p for p in pins if re.fullmatch(r"G\d_\d|CLK|RST", p)]
    out = {}
    for tag, net in (("extracted", netlist), ("schematic", chain_netlist())):
        deck = wd / f"op_{tag}.spice"
        deck.write_text("\n".join(
            [f"* kuwen_agc_chain ({tag}): DC operating point", *pdk.lib_lines("tt"), f".include {net}",
             # the logic's pins of the extracted tile are wired to nothing once the macro is out
             ".option rshunt=1e18", "Vdd VDD 0 1.8", "Vss VSS 0 0", "Vin VIN 0 0.9"]
            + [f"V{p} {p} 0 0" for p in low]
            + [f"Xc {' '.join(pins)} kuwen_agc_chain", ".control", "op",
               "print v(OUT2) v(DET) v(REF) v(SLICE) i(Vdd)", ".endc", ".end", ""]))
        p = subprocess.run(["ngspice", "-b", str(deck)], cwd=wd, capture_output=True, text=True, timeout=1800)
        (wd / f"op_{tag}.out").write_text(p.stdout + p.stderr)
        vals = {m.group(1).lower(): float(m.group(2)) for m in
                re.finditer(r"^(v\(\w+\)|i\(vdd\)) = (\S+)", p.stdout, re.M)}
        if len(vals) != 5:
            raise RuntimeError(f"no operating point from {deck}; see {wd / f'op_{tag}.out'}")
        out[tag] = vals
    return out
