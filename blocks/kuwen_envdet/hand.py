"""kuwen_envdet hand model: the figures README.md derives, from the sizes in params.yaml, shown
beside the simulated worst case in the sign-off report (BLOCK.hand).

  supply current  IBIAS + the OTA's tail + the charger's bias branch, all 1:1 mirrors of IBIAS
  attack          slope-limited charging of C_H by the charger's current source from the baseline to
                  the largest step (0.65 V), plus the input's own edge
  gain            k = 1: the loop's gain takes the switch's threshold off OUT
  droop           the leakage of the reset nfet's drain (about 1 pA at 27 C) over the zero run,
                  against the step at the window's centre
"""
import math

from . import benches, generator

VT = 0.02585            # kT/q at 27 C
N_SUB = 1.3             # subthreshold slope factor


def mirror(dev, ref):
    return (dev["w"] / dev["l"]) / (ref["w"] / ref["l"])


def figures(p=None) -> dict:
    p = p or generator.load_params()
    d = p["devices"]
    ib = benches.IBIAS
    i_tail = ib * mirror(d["MT"], d["MB"])
    i_cs = ib * mirror(d["MNB"], d["MB"]) * mirror(d["MCS"], d["MPB"])
    c_h = p["c_hold"]["units"] * 0.2e-12
    slope = i_cs / c_h                                     # V/s
    attack = benches.EDGE + max(0.0, max(benches.AMPS_VPP) - slope * benches.EDGE) / slope
    i_leak = 1e-12
    apk = benches.WINDOW_VPP[1]
    droop = 20 * math.log10(apk / (apk - i_leak * benches.ZEROS * benches.BIT / c_h))
    return {"supply_current": (ib + i_tail + ib * mirror(d["MNB"], d["MB"])) * 1e6,
            "attack_time": attack * 1e6, "gain": 1.0, "droop": droop,
            "_charger_nA": i_cs * 1e9, "_slope_V_per_ms": slope * 1e-3,
            "_overshoot_mV": 1e3 * math.sqrt(2 * 20e-15 * 0.5 * 2 * N_SUB * VT * slope / i_tail)}


def hand() -> dict:
    return {k: v for k, v in figures().items() if not k.startswith("_")}
