"""kuwen_amp layout: every device and size from the same Hdl21 module as the schematic
(generator.py reading params.yaml beside this file), placed in rows by kuwen/layout/rows.py.

Floor plan, bottom to top:
  output stage (MF) | second stage and bias mirrors | PMOS loads and output source |
  guard ring [ first-stage mirror M3/M4 | tail M0 | input pair block ]
and the Miller capacitor (a square array of cap_mim_m3_1) right of the trunks.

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
    second = [u for n in ("MB0", "MB1", "M8", "M5A", "M5B") for u in mos[n]]
    loads = [u for n in ("MB2", "M7A", "M7B", "ML") for u in mos[n]]
    used |= {"MB0", "MB1", "M8", "M5A", "M5B", "MB2", "M7A", "M7B", "ML"}
    left = set(mos) - used
    if left:
        raise ValueError(f"floor plan has no place for {sorted(left)}")
    return [rows.Row(mos["MF"]), rows.Row(second), rows.Row(loads),
            rows.Row(mos["M3"] + mos["M4"], guard=True), rows.Row(mos["M0"], guard=True)] + pair_rows


def mim_array_tcl(name, side, n, top_net, bot_net, x0, y_top):
    """A square n x n cap_mim_m3_1 array, top plates strapped to a metal4 bar above it and bottom
    plates to a bar below it (the generator's column lines reach both edges); returns Tcl that also
    joins each bar to its net's trunk. Column pitch and line offsets as measured on the
    generator's output (kuwen/layout/cl_hold.py): pitch = side + 612 units, top-plate line at
    side / 2 + 40 and bottom-plate line at side + 320 from the column's left edge."""
    s = int(round(side * 200))
    pitch = s + 612
    est_h = n * pitch
    y0 = y_top + 1000 - est_h
    return f"""
box {x0}i {y0}i {x0}i {y0}i
magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 {name} w {side} l {side} nx {n} ny {n}
select cell {name}
move to {x0}i {y0}i
set bb [select bbox]
select clear
for {{set i 0}} {{$i < {n}}} {{incr i}} {{
    set xt [expr {{[lindex $bb 0] + {s // 2 + 40} + $i * {pitch}}}]
    box [expr {{$xt - 52}}]i [lindex $bb 3]i [expr {{$xt + 52}}]i [expr {{[lindex $bb 3] + 700}}]i
    paint metal4
    set xb [expr {{[lindex $bb 0] + {s + 320} + $i * {pitch}}}]
    box [expr {{$xb - 52}}]i [expr {{[lindex $bb 1] - 700}}]i [expr {{$xb + 52}}]i [lindex $bb 1]i
    paint metal4
}}
"""


def layout(module=None):
    module = module or amp_gen.amp(amp_gen.load_params("smffc"))
    mos, caps = units_of(module)
    side = caps[0][1]
    n = int(round(math.sqrt(len(caps))))
    if n * n != len(caps) or any(c[1] != side for c in caps):
        raise ValueError("the Miller capacitor must be a square array of equal squares")
    top_net, bot_net = caps[0][3]["p"], caps[0][3]["n"]

    def cap(L, x0, y_top, tx, span):
        L.tcl.append(mim_array_tcl("XCM", side, n, top_net, bot_net, x0, y_top))
        # bars, and the trunks' extensions to them (bottom net's trunk is the rightmost)
        L.tcl.append(f"""
box [expr {{{tx[top_net]} - 40}}]i [expr {{[lindex $bb 3] + 300}}]i [lindex $bb 2]i [expr {{[lindex $bb 3] + 700}}]i
paint metal4
box [expr {{{tx[bot_net]} - 40}}]i [expr {{[lindex $bb 1] - 700}}]i [lindex $bb 2]i [expr {{[lindex $bb 1] - 300}}]i
paint metal4
box {tx[top_net] - 40}i {span[top_net][0]}i {tx[top_net] + 40}i [expr {{[lindex $bb 3] + 700}}]i
paint metal4
box {tx[bot_net] - 40}i [expr {{[lindex $bb 1] - 700}}]i {tx[bot_net] + 40}i {span[bot_net][1]}i
paint metal4
""")

    ports = list(module.ports)
    if tuple(ports) != PINS:
        raise ValueError(f"kuwen_amp pins {ports}, the layout expects {PINS}")
    L = rows.build(CELL, floorplan(mos), ports, trunk_order_last=(top_net, bot_net), cap=cap)
    return L


PINS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS")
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
