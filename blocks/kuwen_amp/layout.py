"""kuwen_amp layout: every device and size from the same Hdl21 module as the schematic
(generator.py reading params.yaml beside this file), placed in rows by kuwen/layout/rows.py.

Floor plan, bottom to top:
  output stage (MF) | second stage and bias mirrors | PMOS loads and output source |
  guard ring [ first-stage mirror M3/M4 | tail M0 | input pair block ]
and the Miller capacitor right of the trunks: one cap_mim_m3_1 square (the stage's 0.98 pF) always
on node 1 and a 2 x 4 array of the other squares on n1s, which the CMFULL transmission gate joins
to node 1 (MCSN in the first stage's ring, since it touches node 1; MCSP and the CMFULL inverter in
the second-stage and PMOS rows). The arrays' tops lie near one line; each array's top-plate bar
runs above the highest one, the array further right higher, so no bar crosses another net.

The input pair is common-centroid in two dimensions: three rows of four (M1 = A, M2 = B),
B A B A / A D B D / A B B A, whose A and B units have equal counts in every row and equal sums
of column index, so both centroids fall on the same point; a dummy at each end of every pair row
and a full row of dummies above and below. Dummies have every terminal on VDD (off).
"""
import math

from kuwen.layout import magic, rows

from . import generator as amp_gen

CELL = "kuwen_amp"
PAIR_PATTERN = ("BABA", "ADBD", "ABBA")


def units_of(module):
    """{instance: [Unit, ...]} with one Unit per multiplier, and the MiM instances."""
    mos, caps = {}, []
    for name, inst in module.instances.items():
        model = inst.of.module.name.replace("sky130_fd_pr__", "")
        p = inst.of.params
        conns = {k: v.name for k, v in inst.conns.items()}
        if "cap_mim" in model:
            caps.append((name, round(float(p.w), 3), round(float(p.l), 3), conns))
            continue
        m = int(p.m)
        mos[name] = [rows.Unit(f"{name}_{k}", model, round(float(p.w), 3), round(float(p.l), 3), conns) for k in range(m)]
    return mos, caps


def floorplan(mos):
    pair_m = len(mos["M1"])
    need = sum(c in "AB" for r in PAIR_PATTERN for c in r)
    if pair_m != len(mos["M2"]) or 2 * pair_m != need:
        raise ValueError(f"the pair pattern holds {need // 2} units a side, the schematic has {pair_m}")
    a, b = list(mos["M1"]), list(mos["M2"])
    ref = a[0]
    dn = [0]

    def dummy():
        dn[0] += 1
        return rows.Unit(f"MD_{dn[0]}", ref.model, ref.w, ref.l,
                         {"d": "VDD", "g": "VDD", "s": "VDD", "b": "VDD"}, tag="dummy")

    pair_rows = []
    width = len(PAIR_PATTERN[0]) + 2
    pair_rows.append(rows.Row([dummy() for _ in range(width)], guard=True))
    for pat in PAIR_PATTERN:
        r = [dummy()]
        for c in pat:
            if c == "A":
                u = a.pop(0)
                u.tag = "A"
            elif c == "B":
                u = b.pop(0)
                u.tag = "B"
            else:
                u = dummy()
            r.append(u)
        r.append(dummy())
        pair_rows.append(rows.Row(r, guard=True))
    pair_rows.append(rows.Row([dummy() for _ in range(width)], guard=True))
    used = {"M1", "M2", "MF", "M3", "M4", "M0"}
    second = [u for n in ("MB0", "MB1", "M8", "M5A", "M5B", "MCIN") for u in mos.get(n, [])]
    loads = [u for n in ("MB2", "M7A", "M7B", "ML", "MCIP", "MCSP") for u in mos.get(n, [])]
    used |= {"MB0", "MB1", "M8", "M5A", "M5B", "MB2", "M7A", "M7B", "ML", "MCIN", "MCSN", "MCIP", "MCSP"}
    left = set(mos) - used
    if left:
        raise ValueError(f"floor plan has no place for {sorted(left)}")
    return [rows.Row(mos["MF"]), rows.Row(second), rows.Row(loads),
            # MCSN, the CMFULL gate's nfet, has a terminal on node 1: inside the first stage's ring
            rows.Row(mos["M3"] + mos["M4"] + mos.get("MCSN", []), guard=True),
            rows.Row(mos["M0"], guard=True)] + pair_rows


def mim_array_tcl(name, side, nx, ny, x0, y_top, var):
    """An nx x ny cap_mim_m3_1 array with its top edge near y_top + 1000; its bounding box is left
    in the Tcl variable `var`, and Tcl lists `var`_t / `var`_b hold the x of its top-plate and
    bottom-plate column lines. Column pitch and line offsets as measured on the generator's output
    (kuwen/layout/mim_array.py): pitch = side + 612 units, top-plate line at side / 2 + 40 and
    bottom-plate line at side + 320 from the column's left edge."""
    s = int(round(side * 200))
    pitch = s + 612
    y0 = y_top + 1000 - ny * pitch
    return f"""
box {x0}i {y0}i {x0}i {y0}i
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 {name} w {side} l {side} nx {nx} ny {ny}
select cell {name}
move to {x0}i {y0}i
set {var} [select bbox]
select clear
set {var}_t {{}}
set {var}_b {{}}
for {{set i 0}} {{$i < {nx}}} {{incr i}} {{
    lappend {var}_t [expr {{[lindex ${var} 0] + {s // 2 + 40} + $i * {pitch}}}]
    lappend {var}_b [expr {{[lindex ${var} 0] + {s + 320} + $i * {pitch}}}]
}}
"""


def cm_groups(caps):
    """The Miller squares by top-plate net: [(net, count, side)], node 1's own first, then the
    switched; each group of equal squares."""
    nets = {}
    for c in caps:
        n, side = nets.get(c[3]["p"], (0, c[1]))
        if side != c[1]:
            raise ValueError(f"the Miller squares on {c[3]['p']} must be equal")
        nets[c[3]["p"]] = (n + 1, side)
    bot = {c[3]["n"] for c in caps}
    if len(bot) != 1 or set(nets) - {"n1", "n1s"} or "n1" not in nets:
        raise ValueError(f"Miller squares on {nets} / {bot}: expected n1 (and n1s) to OUT")
    return [(k, n, sd) for k, (n, sd) in sorted(nets.items(), key=lambda kv: kv[0] != "n1")], bot.pop()


def grid_of(n, max_rows=4):
    """(columns, rows) of an array of n squares: the fewest columns with at most max_rows rows
    (four squares are about as tall as the rows of transistors beside them)."""
    nx = min(d for d in range(1, n + 1) if n % d == 0 and n // d <= max_rows)
    return nx, n // nx


def layout(module=None):
    module = module or amp_gen.amp(amp_gen.load_params("smffc"))
    mos, caps = units_of(module)
    groups, bot_net = cm_groups(caps)

    def cap(L, x0, y_top, tx, span):
        # arrays left to right, tops near one line; then every array's top-plate stubs rise to a
        # bar of its own above the highest array, array k's bar 600 k higher, so the bar of an
        # array further right passes above the bars and trunk ends of those to its left. Stubs reach
        # into the cell onto the plate (a single square's plate stops short of its edge).
        L.tcl.append(f"set xnext {x0}")
        for k, (net, n, side) in enumerate(groups):
            nx, ny = grid_of(n)
            L.tcl.append(mim_array_tcl(f"XCM{k}", side, nx, ny, "${xnext}", y_top, f"bb{k}"))
            L.tcl.append(f"set xnext [expr {{[lindex $bb{k} 2] + 600}}]")
        tops = " ".join(f"[lindex $bb{k} 3]" for k in range(len(groups)))
        bots = " ".join(f"[lindex $bb{k} 1]" for k in range(len(groups)))
        L.tcl.append(f"set ytop [tcl::mathfunc::max {tops}]\nset ybot [tcl::mathfunc::min {bots}]")
        for k, (net, n, side) in enumerate(groups):
            lo, hi = 300 + 600 * k, 700 + 600 * k
            L.tcl.append(f"""
foreach xt $bb{k}_t {{
    box [expr {{$xt - 52}}]i [expr {{[lindex $bb{k} 3] - 500}}]i [expr {{$xt + 52}}]i [expr {{$ytop + {hi}}}]i
    paint metal4
}}
foreach xb $bb{k}_b {{
    box [expr {{$xb - 52}}]i [expr {{[lindex $bb{k} 1] - 700}}]i [expr {{$xb + 52}}]i [expr {{[lindex $bb{k} 1] + 100}}]i
    paint metal4
}}
box {tx[net] - 40}i [expr {{$ytop + {lo}}}]i [lindex $bb{k} 2]i [expr {{$ytop + {hi}}}]i
paint metal4
box {tx[net] - 40}i {span[net][0]}i {tx[net] + 40}i [expr {{$ytop + {hi}}}]i
paint metal4
box {tx[bot_net] - 40}i [expr {{[lindex $bb{k} 1] - 700}}]i [lindex $bb{k} 2]i [expr {{[lindex $bb{k} 1] - 300}}]i
paint metal4
""")
        L.tcl.append(f"box {tx[bot_net] - 40}i [expr {{$ybot - 700}}]i {tx[bot_net] + 40}i {span[bot_net][1]}i\npaint metal4")

    ports = list(module.ports)
    if tuple(ports) != PINS:
        raise ValueError(f"kuwen_amp pins {ports}, the layout expects {PINS}")
    # trunk order: the higher bars' nets further left, so no bar crosses another net's trunk
    order = tuple(g[0] for g in reversed(groups)) + (bot_net,)
    L = rows.build(CELL, floorplan(mos), ports, trunk_order_last=order, cap=cap)
    return L


PINS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "CMFULL")
RULES = dict(pair=True)        # the layout rule script: pair common-centroid, dummies, guard ring
PEX = True                     # extracted with R and C for the post-layout benches


def tcl() -> str:
    return rows.tcl(layout())


def build(script=None, wd=None) -> dict:
    return magic.build_cell(CELL, script or tcl(), wd)


def schematic_netlist(L=None) -> str:
    """What LVS compares the layout against: the amplifier's own Hdl21 netlist, plus the pair's
    dummies (every terminal on VDD, so no current and no signal), which only the layout has."""
    import io
    import hdl21 as h
    m = amp_gen.amp(amp_gen.load_params("smffc"))
    mos, _ = units_of(m)
    dummies = [u for r in floorplan(mos) for u in r.units if u.tag == "dummy"]
    buf = io.StringIO()
    h.netlist(m, buf, fmt="spice")
    text = buf.getvalue()
    u = dummies[0]
    extra = (f"xMD VDD VDD VDD VDD sky130_fd_pr__{u.model} w={u.w} l={u.l} nf=1 mult={len(dummies)} "
             f"m={len(dummies)}\n")
    head, sep, tail = text.rpartition(".ENDS")
    return head + extra + sep + tail
