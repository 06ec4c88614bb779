"""Layout rules that DRC cannot see, checked on the GDS as written (read back by Magic, flattened
and extracted, so each device comes with its position and the nets of its terminals):

  guard_ring    one closed tap ring encloses the whole first stage: the input pair, its dummies,
                the tail source (drain on the pair's sources) and the mirror (nfet drains on the
                pair's drains);
  pair_cc       the two input devices' centroids coincide within PAIR_TOL, and dummies lie beyond
                the pair on all four sides;
  bank_cc       (cells with a capacitor bank) the centroids of every bank group coincide within
                BANK_TOL;
  pnp_cc        (the PTAT core) the 1 : N pnp pair's emitter groups share one centroid within
                PAIR_TOL, so a linear gradient of the saturation current across the array moves
                both VBEs alike and leaves delta-VBE = VT ln N.
"""
import json
import subprocess
from dataclasses import dataclass
from pathlib import Path

from kuwen import BUILD, ROOT, pdk
from kuwen.layout import magic

PAIR_TOL = 0.05      # um: pair units sit on one grid, so the centroids should coincide exactly
BANK_TOL = 0.5       # um
UNIT = 0.005         # um per Magic internal unit


@dataclass
class Dev:
    model: str
    x: float
    y: float
    body: str
    gate: str        # for a capacitor: its top plate
    terms: tuple     # source/drain, or the capacitor's bottom plate


def extract_flat(gds: Path, cell: str, wd: Path) -> list:
    wd.mkdir(parents=True, exist_ok=True)
    for f in wd.glob("*.ext"):
        f.unlink()
    magic.run(f"gds read {Path(gds).resolve()}\nload {cell}\nflatten {cell}_flat\nload {cell}_flat\n"
              f"select top cell\nextract no all\nextract all\n", wd, "flat")
    ext = wd / f"{cell}_flat.ext"
    if not ext.is_file():
        raise RuntimeError(f"Magic wrote no {ext}; see {wd / 'flat.out'}")
    out = []
    for line in ext.read_text().splitlines():
        if not line.startswith("device "):
            continue
        f = line.split()
        q = [s.strip('"') for s in f if s.startswith('"')]
        model = f[2].replace("sky130_fd_pr__", "")
        x, y = int(f[3]) * UNIT, int(f[4]) * UNIT
        if model.startswith("cap_mim"):
            out.append(Dev(model, x, y, "", q[1], (q[2],)))
        else:
            out.append(Dev(model, x, y, q[0], q[1], tuple(q[2:])))
    return out


def holes(gds: Path, wd: Path) -> list:
    pdk.check_tools(("klayout",))
    out = wd / "holes.json"
    subprocess.run(["klayout", "-b", "-r", str(ROOT / "kuwen" / "layout" / "ring_holes.py"), "-rd",
                    f"gds={Path(gds).resolve()}", "-rd", f"out={out}"], check=True, timeout=600,
                   capture_output=True)
    return json.loads(out.read_text())


def inside(pt, poly):
    x, y = pt
    c = False
    for (x0, y0), (x1, y1) in zip(poly, poly[1:] + poly[:1]):
        if (y0 > y) != (y1 > y) and x < x0 + (y - y0) * (x1 - x0) / (y1 - y0):
            c = not c
    return c


def centroid(ds):
    return (sum(d.x for d in ds) / len(ds), sum(d.y for d in ds) / len(ds))


def check_pair(devs, inp="INP", inn="INN"):
    """Rows (rule, passed, detail) for the input pair, its dummies and the first stage's ring."""
    a = [d for d in devs if d.gate == inn]
    b = [d for d in devs if d.gate == inp]
    rows = []
    if not a or not b:
        return [("pair_cc", False, f"no devices on {inn} / {inp}")], []
    model = a[0].model
    dum = [d for d in devs if d.model == model and {d.gate, d.body, *d.terms} == {"VDD"}]
    ca, cb = centroid(a), centroid(b)
    dx, dy = ca[0] - cb[0], ca[1] - cb[1]
    ok = abs(dx) <= PAIR_TOL and abs(dy) <= PAIR_TOL
    rows.append(("pair_cc", ok, f"{len(a)} + {len(b)} units; centroids differ by ({dx:.3f}, {dy:.3f}) um, "
                 f"tolerance {PAIR_TOL}"))
    act = a + b
    sides = {"left": any(d.x < min(u.x for u in act) for d in dum),
             "right": any(d.x > max(u.x for u in act) for d in dum),
             "below": any(d.y < min(u.y for u in act) for d in dum),
             "above": any(d.y > max(u.y for u in act) for d in dum)}
    rows.append(("pair_dummies", all(sides.values()),
                 f"{len(dum)} dummies; beyond the pair on " + ", ".join(k for k, v in sides.items() if v)))
    srcs = set.intersection(*[set(d.terms) for d in act])          # the common source (tail)
    drains = {t for d in act for t in d.terms} - srcs
    stage = act + dum + [d for d in devs if d not in act and srcs & set(d.terms) and d.model.startswith("pfet")]
    stage += [d for d in devs if d.model.startswith("nfet") and drains & set(d.terms)]
    return rows, stage


def check_ring(stage, hole_list):
    pts = [(d.x, d.y) for d in stage]
    best = max((sum(inside(p, h) for p in pts) for h in hole_list), default=0)
    return ("guard_ring", best == len(pts) and len(pts) > 0,
            f"best closed tap ring encloses {best} of the {len(pts)} first-stage devices")


def check_banks(devs, top_net, groups):
    """groups: {group name: bottom-plate net}; every group's centroid against the first's."""
    cs = {}
    for g, net in groups.items():
        ds = [d for d in devs if d.model.startswith("cap_mim") and d.gate == top_net and net in d.terms]
        if not ds:
            return ("bank_cc", False, f"no unit capacitors of group {g} (plate {net})")
        cs[g] = centroid(ds)
    ref = next(iter(cs.values()))
    worst = max(max(abs(c[0] - ref[0]), abs(c[1] - ref[1])) for c in cs.values())
    return ("bank_cc", worst <= BANK_TOL, f"{len(cs)} groups; centroids within {worst:.3f} um "
            f"(tolerance {BANK_TOL})")


def check_pnp(devs, emitters):
    """emitters: the two emitter nets of the delta-VBE pair; their units' centroids must coincide."""
    groups = {e: [d for d in devs if d.model.startswith("pnp") and d.terms and d.terms[0] == e] for e in emitters}
    if not all(groups.values()):
        return ("pnp_cc", False, "no pnp units on " + ", ".join(e for e, g in groups.items() if not g))
    (c0, c1) = (centroid(g) for g in groups.values())
    dx, dy = c0[0] - c1[0], c0[1] - c1[1]
    counts = " : ".join(str(len(g)) for g in groups.values())
    return ("pnp_cc", abs(dx) <= PAIR_TOL and abs(dy) <= PAIR_TOL,
            f"{counts} units; centroids differ by ({dx:.3f}, {dy:.3f}) um, tolerance {PAIR_TOL}")


def run(gds: Path, cell: str, tag=None, pair=True, banks=None, pnp=None) -> dict:
    """pair: the cell has an input pair (and its guard ring); banks: (top net, {group: net});
    pnp: the delta-VBE pair's two emitter nets."""
    wd = BUILD / "rules" / (tag or cell)
    devs = extract_flat(gds, cell, wd)
    rows = []
    if pair:
        rows, stage = check_pair(devs)
        if stage:
            rows.append(check_ring(stage, holes(gds, wd)))
    if banks:
        rows.append(check_banks(devs, *banks))
    if pnp:
        rows.append(check_pnp(devs, pnp))
    text = "\n".join(f"{r:14s} {'pass' if ok else 'FAIL'}  {det}" for r, ok, det in rows)
    (wd / "rules.txt").write_text(text + "\n")
    return {"cell": cell, "rows": rows, "clean": all(ok for _, ok, _ in rows), "text": text}
