"""gm/ID lookup: from a chosen gm/ID (and L) to current density, intrinsic gain and fT.

Data come from kuwen.gmid.sweep (ngspice).  Lookups interpolate along VGS from the peak of gm/ID
upward, where gm/ID falls monotonically from weak to strong inversion.
"""
from dataclasses import dataclass

import numpy as np

from kuwen import BUILD
from kuwen.gmid import sweep

NPZ = BUILD / "gmid" / "gmid.npz"


@dataclass
class Point:
    gm_id: float      # 1/V
    id_w: float       # A/um
    gm_gds: float     # intrinsic gain
    ft: float         # Hz, gm/(2 pi cgg)
    vgs: float        # V
    cgg_w: float      # F/um


class LUT:
    def __init__(self, data):
        self.data = data

    @classmethod
    def load(cls, path=NPZ):
        if not path.is_file():
            raise FileNotFoundError(f"{path} missing: run `make gmid` first")
        return cls(sweep.load_npz(path))

    def curve(self, device, L, corner="tt", temp=27.0):
        t = self.data[(device, corner, float(temp))][float(L)]
        gm_id = t["gm"] / np.maximum(t["id"], 1e-30)
        start = int(np.argmax(np.where(t["vgs"] > 0.05, gm_id, 0)))
        sl = slice(start, None)
        # pfet_01v8 at L >= 2 um has a flat step near gm/ID 17.4 (inversion-model blend, wiggle
        # < 0.02 1/V); a running minimum keeps the lookup single-valued there.
        return {k: v[sl] for k, v in t.items()} | {"gm_id": np.minimum.accumulate(gm_id[sl])}

    def at(self, device, L, gm_id, corner="tt", temp=27.0) -> Point:
        c = self.curve(device, L, corner, temp)
        x = c["gm_id"][::-1]          # ascending for np.interp
        if not (x[0] <= gm_id <= x[-1]):
            raise ValueError(f"gm/ID={gm_id} outside {x[0]:.1f}..{x[-1]:.1f} for {device} L={L} {corner}")

        def f(key):
            return float(np.interp(gm_id, x, c[key][::-1]))

        id_w, gm, gds, cgg = f("id"), f("gm"), f("gds"), f("cgg")
        return Point(gm_id, id_w, gm / gds, gm / (2 * np.pi * cgg), f("vgs"), cgg)

    def at_vgs(self, device, L, vgs, corner="tt", temp=27.0):
        t = self.data[(device, corner, float(temp))][float(L)]
        return {k: float(np.interp(vgs, t["vgs"], t[k])) for k in ("id", "gm", "gds", "cgg")}


def classify_corners(data, device_n="nfet_01v8", device_p="pfet_01v8", L=1.0, vgs=0.9):
    """Which device each corner section makes slow or fast, by its drain current against tt."""
    out = {}
    for c in sweep.CORNERS:
        r = []
        for dev in (device_n, device_p):
            t, t0 = data[(dev, c, 27.0)][L], data[(dev, "tt", 27.0)][L]
            ratio = np.interp(vgs, t["vgs"], t["id"]) / np.interp(vgs, t0["vgs"], t0["id"])
            r.append(("f" if ratio > 1.03 else "s" if ratio < 0.97 else "t", float(ratio)))
        out[c] = {"label": f"n{r[0][0]}p{r[1][0]}".replace("ntpt", "typ"),
                  "n_ratio": r[0][1], "p_ratio": r[1][1]}
    return out
