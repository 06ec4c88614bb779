"""Row-and-channel placer and router for the analog cells, writing Magic Tcl.

The cell is a stack of rows of MOS units (kit generator, one finger, own tap ring, so every body is
a routed net). Above each row lies its channel: every terminal rises on metal2 from a via over its
contact to one metal3 track per net; nets that leave the row run on metal4 trunks to the right of
the rows, where the pins are labelled. Only one row faces a channel, so no two metal2 risers meet,
and metal2/metal3/metal4 keep to one direction each: the routing is clean by construction, and the
DRC decks check that it is.

All coordinates are Magic internal units (5 nm).
"""
from dataclasses import dataclass, field

from kuwen.layout import devices

UM = 200
PIN = 96          # metal2 riser pitch (0.48 um): a 0.32 um riser and 0.16 um space
RISER = 64        # riser width
TRACK = 180       # metal3 track pitch (0.9 um), 0.4 um wide
TRUNK = 180       # metal4 trunk pitch
GAP = 360         # ring-to-ring space between units (1.8 um: n-wells of separate bodies)
V1, V2, V3 = 52, 64, 64


@dataclass
class Unit:
    name: str          # instance name in layout (schematic name plus unit index)
    model: str
    w: float
    l: float
    nets: dict         # d, g, s, b
    tag: str = ""      # what the rule script looks for: "A", "B", "dummy", "" for the rest
    flip: bool = False # mirrored: gate riser and source right, drain and body riser left (a mirror-
                       # symmetric half of a differential pair faces its other half)


@dataclass
class Row:
    units: list
    guard: bool = False     # inside the guard ring


@dataclass
class Placed:
    unit: Unit
    cx: int
    cy: int
    geom: object


@dataclass
class Layout:
    cell: str
    tcl: list = field(default_factory=list)
    placed: list = field(default_factory=list)
    guard: tuple = None           # ring outer box x0 y0 x1 y1
    bbox: tuple = None

    def rect(self, layer, x0, y0, x1, y1):
        self.tcl.append(f"box {int(x0)}i {int(y0)}i {int(x1)}i {int(y1)}i\npaint {layer}")

    def sq(self, layer, x, y, w, h=None):
        h = h or w
        self.rect(layer, x - w // 2, y - h // 2, x + w // 2, y + h // 2)


def _pins(p: Placed):
    """(net, x, y) of each terminal's via1; the metal1 added to reach it is drawn in _draw_unit."""
    g, u = p.geom, p.unit
    sdc = (g.sd_y[0] + g.sd_y[1]) // 2
    gc = (g.gate_y[0] + g.gate_y[1]) // 2
    rc = (g.ring_top[0] + g.ring_top[1]) // 2
    f = -1 if u.flip else 1
    return [("g", u.nets["g"], p.cx - f * (g.sd_x + PIN), p.cy + gc),
            ("s", u.nets["s"], p.cx - f * g.sd_x, p.cy + sdc),
            ("d", u.nets["d"], p.cx + f * g.sd_x, p.cy + sdc),
            ("b", u.nets["b"], p.cx + f * (g.sd_x + PIN), p.cy + rc)]


def _draw_unit(L: Layout, p: Placed):
    g, u = p.geom, p.unit
    bb = g.bbox
    L.tcl.append(f"box {p.cx + bb[0]}i {p.cy + bb[1]}i {p.cx + bb[0]}i {p.cy + bb[1]}i\n"
                 f"magic::gencell sky130::{devices.PREFIX}{u.model} {u.name} "
                 f"{devices.mos_args(u.model, u.w, u.l)}")
    if u.flip:
        # the device itself drawn mirrored, not only its nets swapped: a true mirror image
        L.tcl.append(f"select cell {u.name}\nsideways\nselect clear")
    for kind, net, x, y in _pins(p):
        if kind == "g":
            # carry the gate contact's metal1 left (right if flipped), past the source strip, to
            # its own riser
            if u.flip:
                L.rect("metal1", p.cx + g.gate_x - 10, p.cy + g.gate_y[0], x + 30, p.cy + g.gate_y[1])
            else:
                L.rect("metal1", x - 30, p.cy + g.gate_y[0], p.cx - g.gate_x + 10, p.cy + g.gate_y[1])
        if kind == "b":
            L.sq("viali", x, y, 34)
        L.sq("metal1", x, y, 60, 70)
        L.sq("via1", x, y, V1)


def _channels(rows_pins, port_nets):
    """Nets per channel; a net needs a trunk when it is in more than one channel or is a pin."""
    seen = {}
    for r, pins in enumerate(rows_pins):
        for _, net, _, _ in pins:
            seen.setdefault(net, set()).add(r)
    return {n for n, rs in seen.items() if len(rs) > 1 or n in port_nets}


def _assign_tracks(intervals, pairs=()):
    """Left-edge track assignment: intervals {net: (x0, x1)} -> {net: track index}. pairs: nets
    (a, b) of equal intervals that take two adjacent tracks (a below b), so that every other net's
    riser crosses both or neither: a differential pair's two tracks see the same crossings."""
    pairs = [(a, b) for a, b in pairs if a in intervals and b in intervals]
    if pairs:
        merged = {n: v for n, v in intervals.items() if not any(n in pr for pr in pairs)}
        for a, b in pairs:
            merged[(a, b)] = intervals[a]
        t = _assign_tracks(merged)
        double = sorted({k for n, k in t.items() if isinstance(n, tuple)})
        shift = {k: k + sum(1 for d in double if d < k) for k in set(t.values())}
        out = {}
        for n, k in t.items():
            if isinstance(n, tuple):
                out[n[0]], out[n[1]] = shift[k], shift[k] + 1
            else:
                out[n] = shift[k]
        return out
    ends, out = [], {}
    for net, (a, b) in sorted(intervals.items(), key=lambda kv: kv[1][0]):
        for k, e in enumerate(ends):
            if e + 200 < a:
                ends[k] = b
                out[net] = k
                break
        else:
            out[net] = len(ends)
            ends.append(b)
    return out


def build(cell: str, rows: list, ports: list, trunk_order_last=(), cap=None, trunks=(), label_nets=False,
          balance=(), adjacent=False) -> Layout:
    """rows: bottom to top. ports: pin names (nets). trunk_order_last: nets whose trunks go
    rightmost, in that order (the capacitor array's nets). cap: optional callable that draws the
    MiM array to the right of the trunks: cap(L, x0, y_top, trunk_x) -> None. trunks: nets that get a
    trunk even if they stay in one channel (devices drawn by `cap` join them there). label_nets:
    label every internal net on its first track (not a port), so an extraction keeps the
    schematic's names (the benches set first guesses on them). balance: pairs of nets whose tracks
    are drawn equally long in every channel both use (the span of the two together), so that a
    differential circuit's two sides carry the same wiring capacitance; with adjacent, on two
    neighbouring tracks, and every track spanning its mirror image about its row's centre (for rows
    drawn mirror-symmetric)."""
    L = Layout(cell)
    geo = devices.probe({(u.model, u.w, u.l) for r in rows for u in r.units})
    # horizontal placement: units left to right, GAP between tap rings
    placed_rows, widths = [], []
    for r in rows:
        x, pr = 0, []
        for u in r.units:
            g = geo[(u.model, u.w, u.l)]
            pr.append([u, x + g.ring_x, g])
            x += 2 * g.ring_x + GAP
        placed_rows.append(pr)
        widths.append(x - GAP)
    right = max(widths)
    # vertical placement; guard ring rows get a band of 2 um below and above for the ring
    y = 0
    ring_y0 = ring_y1 = None
    rows_pins, tops = [], []
    prev_guard = False
    for ri, (r, pr) in enumerate(zip(rows, placed_rows)):
        if r.guard and not prev_guard:
            ring_y0 = y
            y += 500
        if prev_guard and not r.guard:
            ring_y1 = y
            y += 500
        prev_guard = r.guard
        h = max(g.ring_top[1] for _, _, g in pr)
        top = y + 2 * h
        pins = []
        for u, cx, g in pr:
            p = Placed(u, cx, top - g.ring_top[1], g)
            L.placed.append(p)
            pins += _pins(p)
        rows_pins.append(pins)
        tops.append(top)
        # the channel: tracks are sized after trunks are known; reserve by net count
        nets = {n for _, n, _, _ in pins}
        y = top + 200 + len(nets) * TRACK + 200
        y = max(y, top + 500)
    if prev_guard:
        ring_y1 = y
        y += 500
    top_all = y
    trunk_nets = _channels(rows_pins, set(ports)) | set(trunks)
    order = sorted(n for n in trunk_nets if n not in trunk_order_last) + [
        n for n in trunk_order_last if n in trunk_nets]
    x_trunk0 = right + 800
    tx = {n: x_trunk0 + i * TRUNK for i, n in enumerate(order)}
    # tracks: left-edge per channel, running right to the trunk for trunk nets
    trunk_span = {n: [None, None] for n in order}
    labelled = set()
    for ri, pins in enumerate(rows_pins):
        iv = {}
        for _, net, x, _ in pins:
            a, b = iv.get(net, (x, x))
            iv[net] = (min(a, x), max(b, x))
        if adjacent:
            # mirror-symmetric rows: every track spans its pins and their mirror images about the
            # row's centre line, so a riser and its mirror image cross the same tracks
            c = widths[ri] // 2
            iv = {n: (min(a, 2 * c - b), max(b, 2 * c - a)) for n, (a, b) in iv.items()}
        for n in iv:
            if n in tx:
                iv[n] = (iv[n][0], tx[n])
        for a, b in balance:
            if a in iv and b in iv:
                iv[a] = iv[b] = (min(iv[a][0], iv[b][0]), max(iv[a][1], iv[b][1]))
        # the upper of two neighbouring tracks extracts a little heavier (about 0.15 fF to VSS a
        # channel in the comparator): the pair's order alternates from channel to channel
        tr = _assign_tracks(iv, [(a, b) if ri % 2 == 0 else (b, a) for a, b in balance if adjacent])
        # a balanced pair's risers all rise to the higher of its two tracks (the lower net's end
        # as a stub above its via), so both sides carry equally long risers too
        riser_top = {}
        for a, b in balance:
            if a in tr and b in tr:
                riser_top[a] = riser_top[b] = tops[ri] + 200 + max(tr[a], tr[b]) * TRACK + TRACK // 2
        for n, k in tr.items():
            ty = tops[ri] + 200 + k * TRACK + TRACK // 2
            a, b = iv[n]
            L.rect("metal3", a - 40, ty - 40, b + 40, ty + 40)
            if label_nets and n not in ports and n not in labelled:
                labelled.add(n)
                L.tcl.append(f"box {a - 40}i {ty - 40}i {a + 40}i {ty + 40}i\nlabel {n} c metal3")
            if n in tx:
                L.sq("via3", tx[n], ty, V3)
                s = trunk_span[n]
                s[0] = ty if s[0] is None else min(s[0], ty)
                s[1] = ty if s[1] is None else max(s[1], ty)
            for _, net, x, py in pins:
                if net == n:
                    L.rect("metal2", x - RISER // 2, py - 40, x + RISER // 2, riser_top.get(n, ty) + 40)
                    L.sq("via2", x, ty, V2)
    for p in L.placed:
        _draw_unit(L, p)
    # guard ring: a p-tap ring around the guarded rows, tied to VSS by a metal3 stub to its trunk
    if ring_y0 is not None:
        x0, x1 = -600, right + 600
        gy0, gy1 = ring_y0 + 100, ring_y1 + 300
        L.guard = (x0, gy0, x1, gy1)
        L.tcl.append("# guard ring begin")
        for (a, b, c, d) in ((x0, gy0, x1, gy0 + 58), (x0, gy1 - 58, x1, gy1),
                             (x0, gy0, x0 + 58, gy1), (x1 - 58, gy0, x1, gy1)):
            L.rect("psubdiff", a, b, c, d)
            L.rect("locali", a, b, c, d)
            L.rect("metal1", a, b, c, d)
        for (a, b, c, d) in ((x0 + 150, gy0 + 12, x1 - 150, gy0 + 46), (x0 + 150, gy1 - 46, x1 - 150, gy1 - 12),
                             (x0 + 12, gy0 + 150, x0 + 46, gy1 - 150), (x1 - 46, gy0 + 150, x1 - 12, gy1 - 150)):
            L.rect("psubdiffcont", a, b, c, d)
            L.rect("viali", a, b, c, d)
        # stub at the middle of the first guarded row (no tracks there)
        gr = [i for i, r in enumerate(rows) if r.guard][0]
        sy = tops[gr] - 300
        L.sq("via1", x1 - 29, sy, V1)
        L.sq("metal2", x1 - 29, sy, 80)
        L.sq("via2", x1 - 29, sy, V2)
        L.rect("metal3", x1 - 69, sy - 40, tx["VSS"] + 40, sy + 40)
        L.sq("via3", tx["VSS"], sy, V3)
        L.tcl.append("# guard ring end")
        s = trunk_span["VSS"]
        s[0], s[1] = min(s[0], sy), max(s[1], sy)
    # capacitor array right of the trunks; it extends the spans of its nets' trunks
    x_end = x_trunk0 + len(order) * TRUNK
    if cap:
        cap(L, x_end + 600, top_all, tx, trunk_span)
    for n in order:
        L.tcl.append(f"# trunk {n}")
        a, b = trunk_span[n]
        L.rect("metal4", tx[n] - 40, a - 40, tx[n] + 40, max(b, top_all) + 40 if n in ports else b + 40)
        if n in ports:
            hi = max(b, top_all)
            L.tcl.append(f"box {tx[n] - 40}i {hi - 40}i {tx[n] + 40}i {hi + 40}i\nlabel {n} c metal4\n"
                         f"port make\nport index {ports.index(n) + 1}")
    return L


def tcl(L: Layout) -> str:
    return "\n".join([f"# generated by kuwen/layout/rows.py for {L.cell}", f"load {L.cell}", "snap internal"]
                     + L.tcl + ["select top cell", "writeall force", f"gds write {L.cell}.gds", ""])
