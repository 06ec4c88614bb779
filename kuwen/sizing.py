"""Size the amplifier from the gm/ID tables and predict its figures with the hand model.

Widths follow from the chosen gm/ID and L of each device and its drain current (W = ID / (ID/W));
the small-signal values then feed the full three-node model of kuwen.hand.smc.
"""
import math
from dataclasses import dataclass

import numpy as np

from kuwen import design
from kuwen.gmid.lut import LUT
from kuwen.hand import smc

K_B, Q = 1.380649e-23, 1.602176634e-19
GAMMA = 0.7          # channel thermal-noise factor between weak (n/2) and strong (2/3) inversion
W_MIN, W_GRID = 0.42, 0.01
C_ROUTE = 20e-15     # F, wiring allowance on each internal node


@dataclass
class Sized:
    name: str
    model: str
    W: float
    L: float
    I: float
    gm: float
    gds: float
    cgg: float
    vgs: float


def size(d: design.AmpDesign, lut: LUT, corner="tt", temp=27.0):
    d.validate()
    devs = dict(d.devs)
    if d.topology == "smc":
        devs["MR"] = devs["M3"]
    out = {}
    for name, I in d.branch_currents().items():
        dev = devs[name]
        p = lut.at(dev.model, dev.L, dev.gm_id, corner, temp)
        W = max(W_MIN, round(I / p.id_w / W_GRID) * W_GRID)
        out[name] = Sized(name, dev.model, W, dev.L, I, dev.gm_id * I, dev.gm_id * I / p.gm_gds,
                          p.cgg_w * W, p.vgs)
    return out


def small_signal(d: design.AmpDesign, s: dict):
    """The hand model's node parameters from the sized devices."""
    v = dict(
        gm1=s["M1"].gm, gp1=s["M1"].gds + s["M3"].gds,
        Cp1=s["M5"].cgg + s["MF"].cgg + C_ROUTE,
        gm2=s["M5"].gm / 2,                      # one gate of the stage-2 pair is driven
        gp2=s["M7"].gm + s["M7"].gds + s["M5"].gds,
        Cp2=s["M7"].cgg + s["ML"].cgg + C_ROUTE,
        gmL=s["ML"].gm, gmf2=s["MF"].gm, gL=s["ML"].gds + s["MF"].gds,
        CL=d.cl, Cm=d.cm, gmf1=0.0,
    )
    if d.topology == "smffc":
        v["gmf1"] = s["M5"].gm * s["M1"].gm / (4 * s["M3"].gm)
    return v


def predict(d: design.AmpDesign, lut: LUT, corner="tt", temp=27.0):
    s = size(d, lut, corner, temp)
    v = small_signal(d, s)
    f = np.logspace(0, 8, 4001)
    h = smc.h_of_f(v, f, "smffc", with_cp1=True)   # smffc equations with gmf1 = 0 are SMC's
    fu, pm = smc.margins(f, h)
    kT = K_B * (273.15 + temp)
    en2 = 2 * 4 * kT * GAMMA / v["gm1"] * (1 + s["M3"].gm / v["gm1"])
    gmeff = v["gm2"] * v["gmL"] / v["gp2"] + v["gmf2"]
    headroom2 = s["M3"].vgs - s["M5"].vgs        # drain-source room left for the stage-2 tail
    headroom1 = design.VDD - (design.VCM + s["M1"].vgs)   # for the stage-1 tail
    return dict(
        sized=s, ss=v,
        a0_db=float(20 * np.log10(abs(h[0]))), gbw=fu, pm=pm,
        gmeff=gmeff, p3=gmeff / d.cl / (2 * math.pi),
        cm_min_slides=smc.cm_min(v["gm1"], v["gm2"], v["gmL"], v["gp2"], d.cl),
        cm_min=4 * v["gm1"] * d.cl / gmeff,          # same rule with the push-pull gmf2 counted
        slew=min(d.i1 / d.cm, 2 * d.iout / d.cl) * 1e-6,           # V/us
        noise_thermal=math.sqrt(en2),                                # V/rtHz, thermal only
        idd=d.supply_current(),
        tail2_vds=headroom2, tail1_vds=headroom1,
    )


def table(d: design.AmpDesign, pred: dict) -> str:
    rows = ["| device | model | W (um) | L (um) | I (uA) | gm (uS) | gm/gds | VGS (V) |",
            "|---|---|---|---|---|---|---|---|"]
    for n, x in pred["sized"].items():
        rows.append(f"| {n} | {x.model} | {x.W:.2f} | {x.L:g} | {x.I * 1e6:.2f} | "
                    f"{x.gm * 1e6:.2f} | {x.gm / x.gds:.0f} | {abs(x.vgs):.3f} |")
    return "\n".join(rows)


def figures(d: design.AmpDesign, p: dict):
    """Predicted figures keyed like the spec rows (values in the spec's units)."""
    return {
        "supply_current": p["idd"] * 1e6,
        "open_loop_gain": p["a0_db"],
        "gbw": p["gbw"] / 1e3,
        "phase_margin": p["pm"],
        "slew_rate": p["slew"],
        "input_noise_10k": p["noise_thermal"] * 1e9,
    }


if __name__ == "__main__":
    import argparse
    ap = argparse.ArgumentParser(description="size the amplifier from the gm/ID tables")
    ap.add_argument("--topology", default=None, choices=("smc", "smffc"))
    a = ap.parse_args()
    lut = LUT.load()
    for topo in ([a.topology] if a.topology else ["smc", "smffc"]):
        d = design.DEFAULT.with_(topology=topo)
        p = predict(d, lut)
        print(f"\n== {topo} ==")
        print(table(d, p))
        for k, v in figures(d, p).items():
            print(f"  {k:18s} {v:10.3f}")
        print(f"  Cm {d.cm * 1e12:.2f} pF (min {p['cm_min'] * 1e12:.2f}), Gmeff {p['gmeff'] * 1e6:.1f} uS, "
              f"tail VDS {p['tail1_vds']:.3f}/{p['tail2_vds']:.3f} V")
