"""Size the amplifier from the gm/ID tables and predict its figures with the hand model.

Widths follow from the chosen gm/ID and L of each device and its drain current (W = ID / (ID/W));
the small-signal values then feed the full three-node model of blocks/kuwen_amp/hand/smc.py.
"""
import math
from dataclasses import dataclass

import numpy as np

from blocks.kuwen_amp import design
from blocks.kuwen_amp.hand import smc
from kuwen.gmid.lut import LUT

K_B, Q = 1.380649e-23, 1.602176634e-19
GAMMA = 0.7          # channel thermal-noise factor between weak (n/2) and strong (2/3) inversion
W_MIN, W_GRID = 0.42, 0.01
CM_UNITS = 9         # Cm as a 3 x 3 array of equal cap_mim_m3_1 squares: the kit's generator
                     # draws at most 30 um a side (4 squares of 13 pF would be 40 um)
# The transmission gate that joins the other Cm squares to node 1 when CMFULL is high, and the
# inverter of CMFULL. Node 1 sits near 0.55 V; the gate's on-resistance in series with 11.5 pF puts
# a zero near 1 MHz, above the unity-gain crossover (it only adds phase there). Off, the squares'
# free plate floats on the gate's junctions (a few fF on node 1).
CM_SWITCH = {
    "MCSN": {"model": "nfet_01v8", "w": 2.0, "l": 0.35, "m": 1},
    "MCSP": {"model": "pfet_01v8", "w": 2.0, "l": 0.35, "m": 1},
    "MCIN": {"model": "nfet_01v8", "w": 0.42, "l": 0.35, "m": 1},
    "MCIP": {"model": "pfet_01v8", "w": 0.84, "l": 0.35, "m": 1},
}
MIM_CA, MIM_CP = 2.0e-15, 0.150e-15   # F/um^2, F/um: combined library, measured in reports/hand_model.md
C_ROUTE = 20e-15     # F, wiring allowance on each internal node


@dataclass
class Sized:
    name: str
    model: str
    W: float          # total width (um) = units x unit width
    L: float
    I: float
    gm: float
    gds: float
    cgg: float
    vgs: float
    units: int = 1
    w_unit: float = 0.0


def unit_widths(d: design.AmpDesign, lut: LUT, corner="tt", temp=27.0):
    """Width of each group's unit device from its current and chosen gm/ID."""
    out = {}
    for g, dev in d.devs.items():
        p = lut.at(dev.model, dev.L, dev.gm_id, corner, temp)
        out[g] = (max(W_MIN, round(d.unit_current(g) / p.id_w / W_GRID) * W_GRID), p)
    return out


def size(d: design.AmpDesign, lut: LUT, corner="tt", temp=27.0):
    d.validate()
    uw = unit_widths(d, lut, corner, temp)
    out = {}
    currents = d.branch_currents()
    for name, (g, units) in d.members().items():
        dev = d.devs[g]
        wu, p = uw[g]
        if name == "MR":        # smc replica diode: load1 density at the replica current
            wu = max(W_MIN, round(wu * d.ibias / d.unit_current("load1") / W_GRID) * W_GRID)
        I = currents[name]
        W = wu * units
        out[name] = Sized(name, dev.model, round(W, 4), dev.L, I, dev.gm_id * I,
                          dev.gm_id * I / p.gm_gds, p.cgg_w * W, p.vgs, units, wu)
    return out


def small_signal(d: design.AmpDesign, s: dict):
    """The hand model's node parameters from the sized devices."""
    v = dict(
        gm1=s["M1"].gm, gp1=s["M2"].gds + s["M4"].gds,
        Cp1=s["M5A"].cgg + s["MF"].cgg + C_ROUTE,
        gm2=s["M5A"].gm / 2,                     # one gate of the stage-2 pair is driven
        gp2=s["M7B"].gm + s["M7B"].gds + s["M5B"].gds,
        Cp2=s["M7B"].cgg + s["ML"].cgg + C_ROUTE,
        gmL=s["ML"].gm, gmf2=s["MF"].gm, gL=s["ML"].gds + s["MF"].gds,
        CL=d.cl, Cm=d.cm, gmf1=0.0,
    )
    if d.topology == "smffc":
        v["gmf1"] = s["M5A"].gm * s["M1"].gm / (4 * s["M3"].gm)
    return v


def predict(d: design.AmpDesign, lut: LUT, corner="tt", temp=27.0):
    s = size(d, lut, corner, temp)
    v = small_signal(d, s)
    f = np.logspace(-3, 8, 5501)
    h = smc.h_of_f(v, f, "smffc", with_cp1=True)   # smffc equations with gmf1 = 0 are SMC's
    fu, pm = smc.margins(f, h)
    kT = K_B * (273.15 + temp)
    en2 = 2 * 4 * kT * GAMMA / v["gm1"] * (1 + s["M3"].gm / v["gm1"])
    gmeff = v["gm2"] * v["gmL"] / v["gp2"] + v["gmf2"]
    headroom2 = s["M3"].vgs - s["M5A"].vgs        # drain-source room left for the stage-2 tail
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


def mim_square(c):
    """Side (um) of a square cap_mim_m3_1 of capacitance c, on a 0.01 um grid."""
    a, b = MIM_CA, 4 * MIM_CP
    w = (-b + math.sqrt(b * b + 4 * a * c)) / (2 * a)
    return round(w, 2)


def params(d: design.AmpDesign, lut: LUT) -> dict:
    """The sized netlist parameters that the schematic and layout generators read."""
    s = size(d, lut)
    return {
        "topology": d.topology,
        "ibias": d.ibias,
        "cm": {"value": d.cm, "units": d.cm_units, "w": mim_square(d.cm / d.cm_units),
               "stage_units": d.cm_stage_units, "stage_w": mim_square(d.cm_stage / d.cm_stage_units)},
        "devices": {n: {"model": x.model, "w": x.w_unit, "l": x.L, "m": x.units}
                    for n, x in s.items()} | {n: dict(x) for n, x in CM_SWITCH.items()},
    }


def table(d: design.AmpDesign, pred: dict) -> str:
    rows = ["| device | model | unit W (um) | L (um) | units | I (uA) | gm (uS) | gm/gds | VGS (V) |",
            "|---|---|---|---|---|---|---|---|---|"]
    for n, x in pred["sized"].items():
        rows.append(f"| {n} | {x.model} | {x.w_unit:.2f} | {x.L:g} | {x.units} | {x.I * 1e6:.2f} | "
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
