"""kuwen_envdet benches: the detector as the AGC uses it, at the second gain stage's output.

Every copy has its own supply, its own PTAT-like bias source into IBIAS (bench sources are ideal)
and its own OOK input: VIN_DC (silence) until T0, a reset pulse on RST before it, then at 1 kbit/s a
1010 preamble of PRE bits, a run of ZEROS zeros (the longest a wake code can hold), and POST bits of
1010. The input is a burst after silence (the contract, params.yaml transfer): zeros at the stage's
baseline VIN_DC, ones a step A above it (AMPS_VPP are the steps A, the stage output's Vpp); edges
take 70 us (0.35 / 5 kHz, the stage's lp_corner row).

  tran : copies at the steps of AMPS_VPP (transfer and its error over the window, attack from a
         reset, droop over the zero run, ripple, input range, zero-signal offset, supply current),
         one copy at the window's centre with a sine on its VDD (PSRR), and one frame of FRAME_BITS
         alternating bits at the window's top (REF's hold over a frame), and that frame at the
         window's centre through the gain stages' high-pass with a reset late in it (late_reset_error)
  mc   : copies at the window's centre, each with its own mismatch: gain and zero-signal offset
"""
import math

import numpy as np

from kuwen.bench import deck, header
from kuwen.block import Bench, MonteCarlo

CELL = "kuwen_envdet"
VIN_DC = 0.95                  # V: the stage's output common mode, 0.9-0.97 V
IBIAS = 0.1e-6                 # A at 27 C: the PTAT copy the tile feeds into IBIAS
BIT = 1e-3                     # s, 1 kbit/s
T0 = 0.5e-3                    # first bit
RST = (0.1e-3, 0.3e-3)         # reset pulse before the first bit
EDGE = 70e-6                   # edge time of the stage's output (0.35 / 5 kHz)
PRE, ZEROS, POST = 8, 15, 4
# the brief's window 0.5 Vpp +-2 dB as the step A (OUT - REF): 0.397, 0.5, 0.629 V
WINDOW_VPP = (0.5 * 10 ** (-2 / 20), 0.5, 0.5 * 10 ** (2 / 20))
# input range: 0.05 V (20 dB under the window) to 0.65 V, the step that takes the stage's output from
# its baseline (0.95 V) to the top of its swing (1.6 V, the VIN pin's range)
AMPS_VPP = (0.0, 0.05, 0.2) + WINDOW_VPP + (0.65,)
PSRR_RIPPLE = (0.02, 1370.0)   # V amplitude and Hz of the sine on the PSRR copy's VDD
FRAME_BITS = 36                # a wake-up frame: 16 preamble bits, the 16-bit code, 4 trailer bits
TSTOP = T0 + max(PRE + ZEROS + POST, FRAME_BITS) * BIT
# A reset late in a frame (the AGC's move down after the preamble) while the two gain stages' high-pass
# lets the burst's baseline sink: the frame of alternating bits at the window's centre, through
# HP_STAGES first-order high-passes at the gain stage's hp_corner limit (kuwen_pga spec, the worst the
# stage may give), RST pulsed in bit LATE_RST_BIT (a zero), OUT - REF read at the end of bit LATE_READ_BIT
# (three ones re-acquired). Bench elements (ideal R, C, VCVS) stand for the stages here.
HP_STAGES = 2
LATE_RST_BIT, LATE_READ_BIT = 17, 23
HP_C = 1e-9                    # F of the bench's high-pass (R from the corner)


def hp_corner():
    """The gain stage's hp_corner limit (Hz), from its spec: the contract this row is measured at."""
    import yaml
    from kuwen import ROOT
    doc = yaml.safe_load((ROOT / "blocks" / "kuwen_pga" / "spec.yaml").read_text())
    return float(next(r for r in doc["rows"] if r["name"] == "hp_corner")["limit"]["max"])


def ibias(case):
    """The PTAT copy's current at the case's temperature: proportional to absolute temperature."""
    return IBIAS * (case.temp + 273.15) / 300.15


def bits():
    return [1, 0] * (PRE // 2) + [0] * ZEROS + [1, 0] * (POST // 2)


def frame_bits():
    """The densest frame for REF's hold: alternating bits (half of them ones) for FRAME_BITS."""
    return [1, 0] * (FRAME_BITS // 2)


def pwl_ook(step, vdc=VIN_DC, pattern=None):
    """PWL points of the OOK burst (time, volts): silence and zeros at the baseline vdc, ones at
    vdc + step."""
    hi, lo = vdc + step, vdc
    pts, level = [(0.0, vdc), (T0, vdc)], vdc
    for k, b in enumerate(pattern or bits()):
        t = T0 + k * BIT
        v = hi if b else lo
        if v != level:
            pts += [(t, level), (t + EDGE, v)]
            level = v
    pts.append((TSTOP, level))
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in pts)


def copy(tag, case, vpp, vdd_sine=None, pattern=None):
    vdd = f"dc {case.vdd}" + (f" sin({case.vdd} {vdd_sine[0]} {vdd_sine[1]})" if vdd_sine else "")
    return [f"vdd_{tag} vdd_{tag} 0 {vdd}",
            f"ib_{tag} vdd_{tag} ib_{tag} dc {ibias(case):.6g}",
            f"vrst_{tag} rst_{tag} 0 pwl(0 0 {RST[0]:g} 0 {RST[0] + 1e-6:g} {case.vdd} {RST[1]:g} {case.vdd} "
            f"{RST[1] + 1e-6:g} 0)",
            f"vin_{tag} in_{tag} 0 pwl({pwl_ook(vpp, pattern=pattern)})",
            f"x_{tag} vdd_{tag} 0 in_{tag} ib_{tag} rst_{tag} out_{tag} ref_{tag} {CELL}",
            f".nodeset v(out_{tag})={VIN_DC} v(ref_{tag})={VIN_DC}"]


def copy_late_reset(tag, case, step):
    """The frame through HP_STAGES bench high-passes (the gain stages' AC coupling), a second RST pulse
    late in the frame."""
    r = 1 / (2 * math.pi * hp_corner() * HP_C)
    t_rst = T0 + (LATE_RST_BIT + 0.2) * BIT
    L = copy(tag, case, step, pattern=frame_bits())
    L[2] = (f"vrst_{tag} rst_{tag} 0 pwl(0 0 {RST[0]:g} 0 {RST[0] + 1e-6:g} {case.vdd} {RST[1]:g} {case.vdd} "
            f"{RST[1] + 1e-6:g} 0 {t_rst:.6g} 0 {t_rst + 1e-6:.6g} {case.vdd} {t_rst + 300e-6:.6g} {case.vdd} "
            f"{t_rst + 301e-6:.6g} 0)")
    L[3] = L[3].replace(f"vin_{tag} in_{tag} 0", f"vin_{tag} raw_{tag} 0")
    L += [f"vdc_{tag} dc_{tag} 0 dc {VIN_DC}", f"e{tag}0 h{tag}0 0 raw_{tag} dc_{tag} 1"]
    for k in range(HP_STAGES):
        a, b = f"h{tag}{2 * k}", f"h{tag}{2 * k + 1}"
        L += [f"c{tag}{k} {a} {b} {HP_C:g}", f"r{tag}{k} {b} 0 {r:.6g}", f"e{tag}{k + 1} h{tag}{2 * k + 2} 0 {b} 0 1"]
    L.append(f"e{tag}in in_{tag} dc_{tag} h{tag}{2 * HP_STAGES} 0 1")
    return L


def _tran(tags, name):
    c = [f"tran 2u {TSTOP:.6g} 0 2u"]
    vecs = []
    for t in tags:
        c += [f"let d_{t} = v(out_{t}) - v(ref_{t})", f"let o_{t} = v(out_{t})", f"let i_{t} = -i(vdd_{t})",
              f"let r_{t} = v(ref_{t})"]
        vecs += [f"d_{t}", f"o_{t}", f"i_{t}", f"r_{t}"]
    c.append(f"wrdata {name} " + " ".join(vecs))
    return c


def deck_tran(case, netlist, form="short"):
    L = header("envdet tran", case, netlist)
    tags = []
    for k, a in enumerate(AMPS_VPP):
        L += copy(f"a{k}", case, a)
        tags.append(f"a{k}")
    L += copy("ps", case, WINDOW_VPP[1], PSRR_RIPPLE)
    L += copy("fr", case, WINDOW_VPP[-1], pattern=frame_bits())
    L += copy_late_reset("lr", case, WINDOW_VPP[1])
    tags += ["ps", "fr", "lr"]
    return deck(L, _tran(tags, "envdet_tran.dat")), ["envdet_tran.dat"]


def _at(t, y, when):
    return float(np.interp(when, t, y))


def detect(t, d, step):
    """Figures of one copy's OUT - REF: the detected amplitude at the preamble's end, the attack
    from the first one-bit's edge, droop over the zero run, ripple over the preamble's last bits."""
    t_pre = T0 + PRE * BIT - 1e-6                   # end of the preamble (last bit a zero)
    t_zero_end = T0 + (PRE + ZEROS) * BIT - 1e-6
    d_pre = _at(t, d, t_pre)
    last = (t >= T0 + (PRE - 4) * BIT) & (t <= t_pre)
    ripple = float(d[last].max() - d[last].min())
    # attack: from the first edge, the time after which OUT - REF stays within 1 % (or 1 mV) of the
    # settled value, around the settled ripple: the level's settling, the ripple being its own row
    # (the pair's gate-source capacitance couples the tail's step at every bit edge onto C_H)
    mid = 0.5 * (d[last].max() + d[last].min())
    tol = max(0.01 * abs(d_pre), 1e-3) + ripple / 2
    w = (t >= T0) & (t <= t_pre)
    bad = np.where(np.abs(d[w] - mid) > tol)[0]
    attack = float(t[w][bad[-1]] - T0) if len(bad) else 0.0
    return {"d": d_pre, "attack": attack, "droop": d_pre - _at(t, d, t_zero_end), "ripple": ripple}


def measure_tran(res):
    r = res["envdet_tran.dat"]
    t = r["time"]
    per = {}
    for k, a in enumerate(AMPS_VPP):
        m = detect(t, r[f"d_a{k}"], a)
        m["i"] = float(np.trapezoid(r[f"i_a{k}"], t) / (t[-1] - t[0]))
        per[a] = m
    # the contract: OUT - REF = k A, A the step of the ones above the zeros (the baseline)
    err = lambda a: 20 * math.log10(per[a]["d"] / a) if per[a]["d"] > 0 else float("nan")
    # PSRR: the largest shift of OUT - REF that the supply sine makes over the preamble's last four
    # bits, against the same copy without it (the detector holds the largest offset the ripple
    # lends it, so the shift is read as its worst, not at one instant of the sine's phase)
    w = (t >= T0 + (PRE - 4) * BIT) & (t <= T0 + PRE * BIT)
    dd = float(np.abs(r["d_ps"][w] - r[f"d_a{AMPS_VPP.index(WINDOW_VPP[1])}"][w]).max())
    out = {
        "transfer_error": max(abs(err(a)) for a in WINDOW_VPP),
        "gain": per[WINDOW_VPP[1]]["d"] / WINDOW_VPP[1],
        "attack_time": max(per[a]["attack"] for a in AMPS_VPP if a > 0) * 1e6,
        "droop": max(20 * math.log10(per[a]["d"] / (per[a]["d"] - per[a]["droop"])) for a in WINDOW_VPP),
        "ripple": max(per[a]["ripple"] for a in WINDOW_VPP) * 1e3,
        "input_range_low_error": abs(err(AMPS_VPP[1])),
        "input_range_high_error": abs(err(AMPS_VPP[-1])),
        "zero_offset": per[0.0]["d"] * 1e3,
        "supply_current": max(m["i"] for m in per.values()) * 1e6,
        "psrr": 20 * math.log10(PSRR_RIPPLE[0] / max(dd, 1e-9)),
        # REF's hold: how far REF leaves the zeros' level (the baseline) over a frame of alternating
        # bits at the window's top; the AGC reads OUT - REF against that level to the frame's end
        "ref_hold": float(np.abs(r["r_fr"][t >= T0] - _at(t, r["r_fr"], T0)).max()) * 1e3,
    }
    if "d_lr" in r:
        # a reset late in the frame with the stages' high-pass: the level the AGC then reads, against A
        d_lr = _at(t, r["d_lr"], T0 + (LATE_READ_BIT + 1) * BIT - 1e-6)
        out["late_reset_error"] = abs(20 * math.log10(d_lr / WINDOW_VPP[1])) if d_lr > 0 else float("nan")
    for a in AMPS_VPP:             # the transfer curve, for the datasheet and the plot
        out[f"transfer_{a:g}Vpp"] = per[a]["d"]
    return out


# Monte Carlo: copies at the window's centre and at zero input, a short run (reset, 4 bits)
MC_VPP = WINDOW_VPP[1]
MC_BITS = 4


def deck_mc(case, netlist, n, seed):
    L = header(f"envdet mc seed {seed}", case, netlist, seed=seed)
    for k in range(n):
        L += copy(f"m{k}", case, MC_VPP) + copy(f"z{k}", case, 0.0)
    t_end = T0 + MC_BITS * BIT
    c = [f"tran 2u {t_end:.6g} 0 2u"]
    c += [f"let g{k} = v(out_m{k}) - v(ref_m{k})" for k in range(n)]
    c += [f"let z{k} = v(out_z{k}) - v(ref_z{k})" for k in range(n)]
    c.append("wrdata envdet_mc.dat " + " ".join([f"g{k}" for k in range(n)] + [f"z{k}" for k in range(n)]))
    return deck(L, c), ["envdet_mc.dat"]


def measure_mc(res, n):
    r = res["envdet_mc.dat"]
    t = r["time"]
    when = T0 + MC_BITS * BIT - 1e-6
    return {"gain_db": [20 * math.log10(_at(t, r[f"g{k}"], when) / MC_VPP) for k in range(n)],
            "offset_mV": [_at(t, r[f"z{k}"], when) * 1e3 for k in range(n)]}


def mc_figures(samples, rows):
    out = []
    g, z = np.array(samples["gain_db"]), np.array(samples["offset_mV"])
    if len(g) < 2:
        return out
    if "gain_sigma" in rows:
        out.append(("gain_sigma", float(g.std(ddof=1)), dict(mean=float(g.mean()), sigma=float(g.std(ddof=1)),
                                                            worst=float(np.abs(g).max()))))
    if "gain_error_mc" in rows:
        out.append(("gain_error_mc", float(np.abs(g).max()), dict(mean=float(g.mean()), sigma=float(g.std(ddof=1)),
                                                                 worst=float(np.abs(g).max()))))
    if "zero_offset_sigma" in rows:
        out.append(("zero_offset_sigma", float(z.std(ddof=1)), dict(mean=float(z.mean()), sigma=float(z.std(ddof=1)),
                                                                   worst=float(np.abs(z).max()))))
    return out


BENCHES = {"tran": Bench(deck_tran, measure_tran)}
MC = MonteCarlo(deck_mc, measure_mc, mc_figures, chunk=10, ci_samples=20, full_samples=200, unit="copies")
