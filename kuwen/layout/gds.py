"""Edits and figures of a written GDS through KLayout (kuwen/layout/gds_edit.py, gds_density.py),
and a digest of a GDS that ignores its date stamps (two writes of the same layout by Magic differ
only in those), for reusing work whose input has not changed."""
import hashlib
import json
import struct
import subprocess
from pathlib import Path

from kuwen import ROOT

HERE = ROOT / "kuwen" / "layout"
UM = 0.005                                   # Magic internal unit of the kit (5 nm), in um


def _klayout(script, timeout=900, **rd):
    args = ["klayout", "-b", "-r", str(HERE / script)]
    for k, v in rd.items():
        args += ["-rd", f"{k}={v}"]
    p = subprocess.run(args, capture_output=True, text=True, timeout=timeout)
    if p.returncode != 0:
        raise RuntimeError(f"klayout {script} {rd}: exit {p.returncode}\n{(p.stdout + p.stderr)[-2000:]}")
    return p.stdout + p.stderr


def edit(op, dst, **kw) -> int:
    """One op of gds_edit.py written to dst; the number of shapes written or deleted."""
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    out = _klayout("gds_edit.py", op=op, dst=Path(dst).resolve(), **kw)
    return int(out.rsplit("KUWEN_EDIT ", 1)[1].split()[0])


def dbu_um(gds) -> float:
    """The database unit of a GDS, in um."""
    with open(gds, "rb") as f:
        return 1 / _dbu_per_um(f.read(4096))


def density(gds, cell, out: Path) -> dict:
    """{layer: covered fraction of the cell's bounding box}, drawn and fill merged (gds_density.py)."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    _klayout("gds_density.py", gds=Path(gds).resolve(), cell=cell, out=out.resolve())
    return json.loads(out.read_text())


def digest(gds) -> str:
    """sha256 of a GDS stream with the date stamps of its library and structures zeroed."""
    h = hashlib.sha256()
    data = Path(gds).read_bytes()
    i, n = 0, len(data)
    while i + 4 <= n:
        size, rtype = struct.unpack(">HB", data[i:i + 3])
        if size < 4:
            break
        rec = data[i:i + size]
        if rtype in (0x01, 0x05):              # BGNLIB, BGNSTR: 12 date words
            rec = rec[:4] + bytes(size - 4)
        h.update(rec)
        i += size
    return h.hexdigest()


# ---- stream-level edits ----------------------------------------------------------------------
# Magic reads a GDS that KLayout wrote back differently from the one it wrote itself (the tile's
# track labels on metal3 came back as 25 extra ports), so edits that LVS or a LEF sees are made
# on Magic's own stream: every record of it kept, elements removed or added in one structure.

def _records(data: bytes):
    i, n = 0, len(data)
    while i + 4 <= n:
        size, rtype = struct.unpack(">HB", data[i:i + 3])
        if size < 4:
            raise RuntimeError(f"bad GDS record at byte {i}")
        yield i, size, rtype
        i += size


def _rec(rtype, dtype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), rtype, dtype) + payload


def _name(s):
    b = s.encode()
    return b + b"\0" * (len(b) % 2)


def _dbu_per_um(data):
    for i, size, rtype in _records(data):
        if rtype == 0x03:                       # UNITS: user units per dbu, metres per dbu (8-byte reals)
            return 1e-6 / _real8(data[i + 12:i + 20])
    raise RuntimeError("GDS without UNITS")


def _real8(b):
    sign = -1 if b[0] & 0x80 else 1
    exp = (b[0] & 0x7F) - 64
    mant = int.from_bytes(b[1:8], "big") / 2 ** 56
    return sign * mant * 16 ** exp


def _boundary(layer, dtype, x0, y0, x1, y1):
    xy = struct.pack(">10i", x0, y0, x1, y0, x1, y1, x0, y1, x0, y0)
    return (_rec(0x08, 0x00) + _rec(0x0D, 0x02, struct.pack(">h", layer)) + _rec(0x0E, 0x02, struct.pack(">h", dtype))
            + _rec(0x10, 0x03, xy) + _rec(0x11, 0x00))


def _structure_span(data, cell):
    """Byte offsets (first element, ENDSTR) of structure `cell`."""
    start = None
    for i, size, rtype in _records(data):
        if rtype == 0x06 and data[i + 4:i + size].rstrip(b"\0").decode() == cell:
            start = i + size
        elif rtype == 0x07 and start is not None:
            return start, i
    raise RuntimeError(f"no structure {cell} in the GDS")


def stream_edit(src, dst, cell, erase=None, paint=(), sref=None, append=None) -> int:
    """Magic's stream of src with, in structure `cell`: the boundaries of layer/datatype erase[0]
    lying inside the box erase[1] (um) removed; rectangles paint [(layer, dtype, x0, y0, x1, y1) um]
    added; an instance of structure sref at (0, 0) added; and the structures of the GDS append
    (same units) added to the library. The number of elements removed or added."""
    data = Path(src).read_bytes()
    k = _dbu_per_um(data)
    a, b = _structure_span(data, cell)
    body, n = [], 0
    if erase:
        (lay, dt), (x0, y0, x1, y1) = erase
        x0, y0, x1, y1 = (round(v * k) for v in (x0, y0, x1, y1))
        j, elem = a, []
        for i, size, rtype in _records(data[a:b]):
            elem.append(data[a + i:a + i + size])
            if rtype != 0x11:
                continue
            e = b"".join(elem)
            elem = []
            recs = {rt: e[p + 4:p + s] for p, s, rt in _records(e)}
            if e[2] == 0x08 and struct.unpack(">h", recs[0x0D])[0] == lay and struct.unpack(">h", recs[0x0E])[0] == dt:
                pts = struct.unpack(f">{len(recs[0x10]) // 4}i", recs[0x10])
                xs, ys = pts[0::2], pts[1::2]
                if x0 <= min(xs) and max(xs) <= x1 and y0 <= min(ys) and max(ys) <= y1:
                    n += 1
                    continue
            body.append(e)
        kept = b"".join(body)
    else:
        kept = data[a:b]
    for lay, dt, x0, y0, x1, y1 in paint:
        kept += _boundary(lay, dt, *(round(v * k) for v in (x0, y0, x1, y1)))
        n += 1
    if sref:
        # as Magic writes an instance: with its (identity) STRANS and its name as property 61
        kept += (_rec(0x0A, 0x00) + _rec(0x12, 0x06, _name(sref)) + _rec(0x1A, 0x01, b"\0\0")
                 + _rec(0x10, 0x03, struct.pack(">2i", 0, 0)) + _rec(0x2B, 0x02, struct.pack(">h", 61))
                 + _rec(0x2C, 0x06, _name("xfill")) + _rec(0x11, 0x00))
        n += 1
    tail = data[b:]
    if append:
        extra = Path(append).read_bytes()
        if abs(_dbu_per_um(extra) - k) > 1e-9 * k:
            raise RuntimeError(f"{append}: other units than {src}")
        first = next(i for i, s, rt in _records(extra) if rt == 0x05)
        last = extra.rfind(b"\x00\x04\x04\x00")      # ENDLIB, the last record (a stream may be zero-padded)
        if last < 0 or extra[last + 4:].strip(b"\0"):
            raise RuntimeError(f"{append} does not end with ENDLIB")
        # the new structures first: Magic reads a child defined after its parent differently
        # (the parent's labels on metal3 came back as ports)
        lib = next(i for i, s, rt in _records(data) if rt == 0x05)      # first BGNSTR of src
        head = data[:lib] + extra[first:last] + data[lib:a]
    else:
        head = data[:a]
    Path(dst).parent.mkdir(parents=True, exist_ok=True)
    Path(dst).write_bytes(head + kept + tail)
    return n


def texts(src, cell) -> list:
    """[(layer, texttype, x um, y um, string)] of the labels in structure `cell` of a GDS."""
    data = Path(src).read_bytes()
    k = _dbu_per_um(data)
    a, b = _structure_span(data, cell)
    out, cur = [], None
    for i, size, rtype in _records(data[a:b]):
        body = data[a + i + 4:a + i + size]
        if rtype == 0x0C:
            cur = {}
        elif cur is not None and rtype in (0x0D, 0x16):
            cur[rtype] = struct.unpack(">h", body[:2])[0]
        elif cur is not None and rtype == 0x10:
            cur["xy"] = struct.unpack(">2i", body[:8])
        elif cur is not None and rtype == 0x19:
            cur["s"] = body.rstrip(b"\0").decode()
        elif rtype == 0x11 and cur is not None:
            out.append((cur.get(0x0D), cur.get(0x16), cur["xy"][0] / k, cur["xy"][1] / k, cur.get("s")))
            cur = None
    return out
