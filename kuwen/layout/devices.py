"""Kit devices for the layout generators: each MOS unit comes from the kit's generator
(`magic::gencell sky130::<model>`, nf = 1, with its own tap ring), and its terminal geometry is read
back from the .mag the generator writes, so the router never guesses where a contact is.

Coordinates are Magic internal units (5 nm), relative to the device's centre.
"""
import re
from dataclasses import dataclass

from kuwen.layout import magic

PROBE = magic.LAYOUT / "probe"
PREFIX = "sky130_fd_pr__"


def mos_args(model, w, l):
    # one finger, gate contact on top only, tap ring with contacts on every side
    return f"w {w} l {l} nf 1 m 1 guard 1 topc 1 botc 0 full_metal 1"


@dataclass
class MosGeom:
    model: str
    w: float
    l: float
    bbox: tuple          # FIXED_BBOX x0 y0 x1 y1
    sd_x: int            # |x| of the source/drain metal1 strips' centres
    sd_y: tuple          # y0, y1 of those strips
    gate_y: tuple        # y0, y1 of the top gate contact's metal1
    gate_x: int          # half width of that metal1
    ring_top: tuple      # y0, y1 of the tap ring's top side (locali)
    ring_x: int          # |x| of the ring's outer edge


def _rects(text, layer):
    out, cur = [], None
    for line in text.splitlines():
        m = re.match(r"<< (\S+) >>", line)
        if m:
            cur = m.group(1)
        elif cur == layer and line.startswith("rect "):
            out.append(tuple(int(v) for v in line.split()[1:5]))
    return out


def parse(text, model, w, l) -> MosGeom:
    bb = tuple(int(v) for v in re.search(r"string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)", text).groups())
    m1 = _rects(text, "metal1")
    # the gate contact spans x = 0 above the channel; the drain strip is everything right of it below
    gate = [r for r in m1 if r[0] < 0 < r[2]]
    gy0, gy1 = min(r[1] for r in gate), max(r[3] for r in gate)
    gx = max(r[2] for r in gate)
    sd = [r for r in m1 if r[0] > 0 and r[3] <= gy0]
    right = (min(r[0] for r in sd), min(r[1] for r in sd), max(r[2] for r in sd), max(r[3] for r in sd))
    li = _rects(text, "locali")
    top = max(r[3] for r in li)
    ring = [r for r in li if r[3] == top]
    return MosGeom(model, w, l, bb, (right[0] + right[2]) // 2, (right[1], right[3]), (gy0, gy1), gx,
                   (min(r[1] for r in ring), top), max(r[2] for r in li))


def probe(specs):
    """Generate each distinct (model, w, l) once and return {spec: MosGeom}."""
    specs = sorted(set(specs))
    lines = ["load probe_top"]
    for i, (model, w, l) in enumerate(specs):
        lines += [f"box {i * 20000}i 0i {i * 20000}i 0i",
                  f"magic::gencell sky130::{PREFIX}{model} p{i} {mos_args(model, w, l)}"]
    lines += ["select top cell", "writeall force"]
    for f in PROBE.glob("*.mag"):
        f.unlink()
    magic.run("\n".join(lines), PROBE, "probe")
    top = (PROBE / "probe_top.mag").read_text()
    cells = dict(re.findall(r"use (\S+) +p(\d+)", top))
    inv = {int(v): k for k, v in cells.items()}
    out = {}
    for i, s in enumerate(specs):
        out[s] = parse((PROBE / f"{inv[i]}.mag").read_text(), *s)
    return out
