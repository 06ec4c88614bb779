"""kuwen_comp benches. Every DUT copy has its own supplies, a 1.8 V clock at 16 kHz from the
digital block (CLK low resets, CLK high evaluates: the decision is taken at the rising edge) and
the load of a digital input on OUT. Ideal sources only here.

  tran   : 16 kHz, the input's sign alternating every clock so that OUT toggles at each rising
           edge: decision time at the overdrive ladder (1 mV, 100 uV, 10 uV: metastability and the
           regeneration time constant), kickback on the detector's capacitive OUT and REF, energy
           per decision and average current, OUT held at its rail for the whole period; and
           copies at +-1 mV over input common modes: the input common-mode range
  offset : a tracking loop (the bench integrates OUT back onto the input, with a step that shrinks
           by 0.55 a clock, a successive approximation) that settles on the input at which the comparator trips:
           its systematic offset; a staircase up and down through the trip point: hysteresis;
           and kuwen_compref at its operating point: the thresholds VTH and VTL above REF, the
           buffered mid-level VTM, the current drawn from REF, the supply; IREF from the tile's
           PTAT as the bench emulates it (below)
  mc     : the tracking loop on copies with their own mismatch: offset sigma; and copies of
           kuwen_compref: the thresholds' spread
"""
import math
from pathlib import Path

import numpy as np

from kuwen import bench
from kuwen.bench import header
from kuwen.block import Bench, MonteCarlo

F_CLK = 16e3                   # Hz: 16 clocks per 1 kbit/s bit, from the digital block
T_CLK = 1 / F_CLK
T_EDGE = 5e-9                  # clock and input edges (1.8 V logic)
VCM_IN = 0.9                   # V: the inputs' common mode (detector output and its reference)
C_OUT = 20e-15                 # F: a digital input and its wire on OUT
OD_LADDER = (1e-3, 1e-4, 1e-5)                 # V: overdrives of the decision-time copies (below 10 uV the
                                               # simulator, not the circuit, sets the result)
OD_AGC = 1e-3                  # V: the smallest overdrive the AGC relies on (README: window budget)
ICM = tuple(round(0.2 + 0.1 * k, 2) for k in range(16))    # 0.2 .. 1.7 V
ICM_SHORT = (0.5, 0.6, 0.9, 1.3, 1.4, 1.5, 1.6)   # the top: the upper threshold, REF + 0.594 V
T_ICMR = 1e-6                  # s: a decision counts inside the common-mode range within this
# the kickback copy's inputs: the detector's OUT (held on 6 pF) and REF (4 pF), capacitive nodes
# with no DC path (kuwen_envdet params.yaml, transfer: loads); the bench's 1e12 ohm only gives the
# operating point
R_SRC, C_INP, C_INN = 1e12, 6e-12, 4e-12
N_TRAN = 3                     # rising edges in the tran and icmr benches (the first is not judged)
N_TRACK = 14                   # clocks of the tracking loop
TRACK_STEP0, TRACK_RATIO = 6e-3, 0.55   # V first step, ratio per clock (reach 13 mV, last 1.4 uV)
STAIR_STEP, STAIR_N = 40e-6, 10         # hysteresis staircase: 10 steps of 40 uV up, then down
# Newton tolerance: with ngspice's default reltol (1e-3, 1.8 mV on a node at VDD) and with 1e-4 the
# simulator's own error decided +-1 mV the wrong way and showed a "memory" of a millivolt; at 1e-5
# and 1e-6 every input decides right (+-0.3 mV and +-1 mV, six clocks each): 1e-5, at 6 x less time
OPTIONS = ".option reltol=1e-5"


# ---- the reference string ---------------------------------------------------------------------
REF_LEVEL = 0.95               # V: the detector's REF (the stage's output common mode, 0.9-0.97 V)
WINDOW_V = 0.5                 # V: OUT - REF at the 0.5 V step the AGC holds (k = 1, kuwen_envdet transfer)
IREF_RATIO = 0.1               # IREF / the PTAT's IOUT, a tenth (the tile's bias mirrors copy IOUT;
                               # with the first PTAT, IOUT was its core current itself)


def ptat_iref(tag, case, node):
    """IREF as the tile makes it, from the PTAT's output: its core current VT ln 8 / R through the
    core's own kit resistor (kuwen_ptat params `r`), an ideal delta-VBE across it, times the core's
    out_units (IOUT = out_units x the core current: the lean core runs at a third of IOUT), copied by
    IREF_RATIO into `node`. So the thresholds follow IOUT, the current the tile's bias mirrors copy
    (blocks/kuwen_agc/chain.py), whatever share of it the core runs at. The resistor's temperature
    coefficient is the kit's, as in the core."""
    from blocks.kuwen_ptat import generator as ptat_gen
    p = ptat_gen.load_params()
    r = p["r"]
    return [f"bdv_{tag} dv_{tag} 0 v=8.617333e-5*(temper+273.15)*log({p['n_ratio']})",
            f"xrp_{tag} dv_{tag} rq_{tag} 0 sky130_fd_pr__res_xhigh_po w={r['w']} l={r['l']}",
            f"vrq_{tag} rq_{tag} 0 0",
            f"f_{tag} vdd_{tag} {node} vrq_{tag} {IREF_RATIO * p['out_units']}"]


def iref_scale():
    """IOUT over the PTAT core's current (the copies' unit count): the string current's F-source
    gain in reference_copy is 2 IREF_RATIO times it."""
    from blocks.kuwen_ptat import generator as ptat_gen
    return ptat_gen.load_params()["out_units"]


def reference_netlist(netlist):
    """The reference cell beside the comparator's netlist: the same file (the schematic holds both
    cells), or for an extracted comparator the reference string extracted beside it
    (build/pex/kuwen_compref.rcx.spice, make pex)."""
    netlist = Path(netlist)
    if ".subckt kuwen_compref" in netlist.read_text().lower():
        return []
    sib = netlist.with_name("kuwen_compref" + netlist.name[len("kuwen_comp"):])
    if not sib.is_file():
        from kuwen.pdk import SetupError
        raise SetupError(f"{sib} missing: the reference string is extracted beside the comparator (make pex)")
    return [f".include {sib}"]


def reference_copy(tag, case, ref=REF_LEVEL):
    """kuwen_compref with IREF and the string current (2 IREF, into VTH) from the PTAT emulator."""
    return bench.supply(tag, case) + ptat_iref(tag, case, f"ir_{tag}") + [
        f"fs_{tag} vdd_{tag} th_{tag} vrq_{tag} {2 * IREF_RATIO * iref_scale()}",
        f"vref_{tag} rf_{tag} 0 {ref}",
        f"xr_{tag} vdd_{tag} vss_{tag} ir_{tag} rf_{tag} th_{tag} tl_{tag} tm_{tag} kuwen_compref"]


REF_OP = ["op", "let vth = v(th_r) - v(rf_r)", "let vtl = v(tl_r) - v(rf_r)", "let vtm = v(tm_r) - v(rf_r)",
          "let iref = -i(vref_r)", "let idd = -i(vdd_r)", "wrdata comp_ref.dat vth vtl vtm iref idd"]


def measure_ref(res):
    d = res["comp_ref.dat"]
    g = lambda k: float(d[k][0])
    return {"threshold_high": 20 * math.log10(g("vth") / WINDOW_V) if g("vth") > 0 else float("nan"),   # dB
            "threshold_low": 20 * math.log10(g("vtl") / WINDOW_V) if g("vtl") > 0 else float("nan"),     # dB
            # the slicer's tap against the mid-level of the step at the window's centre (the
            # geometric mean of the two thresholds), half of it: the data's mid-level whatever
            # common factor (I Ru, temperature) moves the whole string
            "slicer_level_error": (g("vtm") - 0.5 * math.sqrt(max(g("vtl") * g("vth"), 0.0))) * 1e3,  # mV
            "ref_current": abs(g("iref")) * 1e12,                                                        # pA
            # from VDD: the cell's own draw and the tile's copies IREF and 2 IREF (the bench's
            # current-controlled sources draw them from the copy's VDD, as the tile's PMOS do)
            "ref_supply_current": g("idd") * 1e9}                                                        # nA


def icm_list(form):
    """Common modes of the range copies: every 0.1 V in the full form, around the range's ends in
    the short."""
    return ICM if form == "full" else ICM_SHORT


def clock(tag, case, delay=0.0):
    """CLK low (reset) for the first half period, rising at T/2 + delay, then every T."""
    return [f"vclk_{tag} clk_{tag} 0 pulse(0 {case.vdd} {T_CLK / 2 + delay:.6g} {T_EDGE} {T_EDGE} "
            f"{T_CLK / 2 - T_EDGE:.6g} {T_CLK:.6g})"]


def dut(tag, case, inp, inn, subckt="kuwen_comp"):
    return bench.supply(tag, case) + clock(tag, case) + [
        f"x_{tag} vdd_{tag} vss_{tag} clk_{tag} {inp} {inn} out_{tag} {subckt}",
        f"cl_{tag} out_{tag} 0 {C_OUT:g}"]


def alternating(tag, node, cm, od):
    """cm + od before the first rising edge, then the sign flips every clock at mid-reset (a
    quarter period before each rising edge), so OUT toggles at every decision."""
    t0 = T_CLK / 4
    return [f"v{node} {node} 0 pulse({cm + od:.9g} {cm - od:.9g} {t0 + T_CLK / 2:.6g} {T_EDGE} {T_EDGE} "
            f"{T_CLK - T_EDGE:.6g} {2 * T_CLK:.6g})"]


def deck_tran(case, netlist, form="short"):
    L = header("comp tran", case, netlist) + [OPTIONS]
    tags = []
    for i, od in enumerate(OD_LADDER):
        t = f"od{i}"
        L += alternating(t, f"inp_{t}", VCM_IN, od / 2) + alternating(t, f"inn_{t}", VCM_IN, -od / 2)
        L += dut(t, case, f"inp_{t}", f"inn_{t}")
        tags.append(t)
    # kickback: the inputs on the detector's capacitive OUT and REF, 10 mV apart
    t = "kb"
    L += [f"vsp_{t} sp_{t} 0 {VCM_IN + 5e-3}", f"vsn_{t} sn_{t} 0 {VCM_IN - 5e-3}",
          f"rsp_{t} sp_{t} inp_{t} {R_SRC:g}", f"csp_{t} inp_{t} 0 {C_INP:g}",
          f"rsn_{t} sn_{t} inn_{t} {R_SRC:g}", f"csn_{t} inn_{t} 0 {C_INN:g}"]
    L += dut(t, case, f"inp_{t}", f"inn_{t}")
    tags.append(t)
    # the StrongARM's own outputs of the ladder copies: whether the latch resolved, whichever way
    vecs = ["v(clk_od0)"] + [f"v(out_{t})" for t in tags] + ["i(vdd_od0)", "v(inp_kb)", "v(inn_kb)"] + \
        [f"v(x_od{i}.dn) v(x_od{i}.dp)" for i in range(len(OD_LADDER))]
    L, icm_vecs = icmr_copies(L, case, form)
    ctl = [f"tran 20n {N_TRAN * T_CLK:.6g} 0 1u", "wrdata comp_tran.dat " + " ".join(vecs),
           "wrdata comp_icmr.dat " + " ".join(icm_vecs)]
    return bench.deck(L, ctl), ["comp_tran.dat", "comp_icmr.dat"]


def icmr_copies(L, case, form):
    """The common-mode range copies (in the tran deck: one model load for both)."""
    for i, cm in enumerate(icm_list(form)):
        t = f"cm{i}"
        L += alternating(t, f"inp_{t}", cm, OD_AGC / 2) + alternating(t, f"inn_{t}", cm, -OD_AGC / 2)
        L += dut(t, case, f"inp_{t}", f"inn_{t}")
    return L, ["v(clk_cm0)"] + [f"v(out_cm{i})" for i in range(len(icm_list(form)))]


def _edges(t, clk, vdd):
    """Times of CLK's rising edges (50 %)."""
    s = clk > vdd / 2
    idx = np.where(~s[:-1] & s[1:])[0]
    return [float(t[i] + (vdd / 2 - clk[i]) * (t[i + 1] - t[i]) / (clk[i + 1] - clk[i])) for i in idx]


def _decisions(t, out, edges, vdd, first_sign):
    """(decision times, all correct): after each rising edge k OUT must go to 1 when the input's
    sign is + (first_sign * (-1)^k > 0), else to 0; the time is from the edge to OUT crossing
    VDD/2, NaN if it does not within half a clock. The first edge is skipped (unknown start)."""
    times, ok = [], True
    for k, e in enumerate(edges):
        if k == 0:
            continue
        want_high = first_sign * (-1) ** k > 0
        w = (t >= e) & (t <= e + T_CLK / 2)
        tw, ow = t[w], out[w]
        hit = np.where(ow > vdd / 2)[0] if want_high else np.where(ow < vdd / 2)[0]
        if len(hit) == 0:
            times.append(float("nan"))
            ok = False
            continue
        j = hit[0]
        tc = tw[j] if j == 0 else tw[j - 1] + (vdd / 2 - ow[j - 1]) * (tw[j] - tw[j - 1]) / (ow[j] - ow[j - 1])
        times.append(float(tc - e))
        # held: OUT stays on the chosen side until the next edge
        nxt = (t > tc) & (t < e + T_CLK - T_EDGE)
        if (want_high and np.any(out[nxt] < vdd / 2)) or (not want_high and np.any(out[nxt] > vdd / 2)):
            ok = False
    return times, ok


def measure_tran(res):
    return measure_ladder(res) | measure_icmr(res)


def measure_ladder(res):
    d = res["comp_tran.dat"]
    t = d["time"]
    vdd = float(np.max(d["v(clk_od0)"]))
    edges = _edges(t, d["v(clk_od0)"], vdd)
    out = {}
    # decision time at 1 mV: the right decision, from the edge to OUT at VDD/2 (worst judged edge)
    times, ok = _decisions(t, d["v(out_od0)"], edges, vdd, first_sign=+1)
    ok = ok and times and all(math.isfinite(x) for x in times)
    out["decision_time"] = max(times) * 1e9 if ok else float("nan")                             # ns
    # metastability: at each rung the latch must resolve, whichever way (an offset of the layout
    # or of mismatch may exceed the smallest rungs, and then the sign is the offset's): DN and DP
    # a full VDD apart within half a clock of every judged edge. Its time, from the edge to
    # |DN - DP| = VDD/2, gives the regeneration time constant over the ladder.
    tres = {}
    for i, od in enumerate(OD_LADDER):
        sep = np.abs(d[f"v(x_od{i}.dn)"] - d[f"v(x_od{i}.dp)"])
        worst = 0.0
        for e in edges[1:]:
            w = (t >= e) & (t <= e + T_CLK / 2)
            hit = np.where(sep[w] > vdd / 2)[0]
            settled = float(np.interp(e + T_CLK / 2 - 10e-9, t, sep)) > 0.9 * vdd
            worst = max(worst, float(t[w][hit[0]] - e) if len(hit) and settled else float("inf"))
        tres[od] = worst
    small = float("nan")
    for od in OD_LADDER:
        if not tres[od] < T_CLK / 2:
            break
        small = od
    out["metastable_overdrive"] = small * 1e6 if math.isfinite(small) else float("nan")          # uV
    if all(math.isfinite(tres[od]) for od in OD_LADDER):
        x = np.log(1 / np.array(OD_LADDER))
        y = np.array([tres[od] for od in OD_LADDER])
        out["regeneration_tau"] = float(np.polyfit(x, y, 1)[0]) * 1e9                          # ns
    else:
        out["regeneration_tau"] = float("nan")
    # OUT at its rail for the whole period: the worst distance from the rail it was set to, from
    # 100 ns after each judged decision to the next edge (or the end), 1 mV overdrive
    o = d["v(out_od0)"]
    times, _ = _decisions(t, o, edges, vdd, first_sign=+1)
    worst = 0.0 if times and all(math.isfinite(x) for x in times) else float("nan")
    for e, tdk in zip(edges[1:], times):
        if not math.isfinite(tdk):
            continue
        w = (t > e + tdk + 100e-9) & (t < min(e + T_CLK, t[-1]) - T_EDGE)
        if not np.any(w):
            continue
        ow = o[w]
        rail = vdd if ow[0] > vdd / 2 else 0.0
        worst = max(worst, float(np.max(np.abs(ow - rail))))
    out["output_rail_error"] = worst * 1e3                                                      # mV
    # energy: supply charge over one clock holding one (toggling) decision, 1 mV overdrive
    w = (t >= edges[1] - T_CLK / 4) & (t <= edges[1] + 3 * T_CLK / 4)
    q = -np.trapezoid(d["i(vdd_od0)"][w], t[w])
    out["energy_per_decision"] = float(q * vdd) * 1e15                                          # fJ
    out["supply_current"] = float(q / T_CLK) * 1e9                                              # nA
    # kickback on the detector's capacitive nodes: the largest excursion from the source after
    # the first edge, and what one decision leaves behind (from just before one rising edge to
    # just before the next)
    vp = d["v(inp_kb)"] - (VCM_IN + 5e-3)
    vn = d["v(inn_kb)"] - (VCM_IN - 5e-3)
    w1 = t > edges[0] - T_CLK / 4
    out["kickback_peak"] = float(max(np.max(np.abs(vp[w1])), np.max(np.abs(vn[w1])))) * 1e3     # mV
    before = [e - 2 * T_EDGE for e in edges[1:3]]
    res_p = np.diff(np.interp(before, t, vp))[0]
    res_n = np.diff(np.interp(before, t, vn))[0]
    out["kickback_residual"] = float(max(abs(res_p), abs(res_n))) * 1e6                          # uV
    return out


def measure_icmr(res):
    d = res["comp_icmr.dat"]
    t = d["time"]
    vdd = float(np.max(d["v(clk_cm0)"]))
    edges = _edges(t, d["v(clk_cm0)"], vdd)
    n = len([k for k in d if k.startswith("v(out_cm")])
    cms = icm_list("full" if n == len(ICM) else "short")
    # the contiguous run of common modes around VCM_IN that decide +-1 mV right within T_ICMR
    good = []
    for i, cm in enumerate(cms):
        times, ok = _decisions(t, d[f"v(out_cm{i})"], edges, vdd, first_sign=+1)
        good.append(ok and all(x <= T_ICMR for x in times))
    mid = int(np.argmin([abs(c - VCM_IN) for c in cms]))
    if not good[mid]:
        return {"icm_min": float("nan"), "icm_max": float("nan")}
    lo = hi = mid
    while lo > 0 and good[lo - 1]:
        lo -= 1
    while hi < len(cms) - 1 and good[hi + 1]:
        hi += 1
    return {"icm_min": cms[lo], "icm_max": cms[hi]}


# ---- offset: tracking loop and hysteresis staircase --------------------------------------------

def tracker(tag, case, cm=VCM_IN, subckt="kuwen_comp"):
    """The bench integrates OUT back onto the differential input (INP = cm + vd, INN = cm): each
    clock vd moves by step(t) against the last decision, the step shrinking by TRACK_RATIO per
    clock, so vd settles on the comparator's trip point (its input-referred offset)."""
    # off at the operating point (time 0), where the integrating capacitor is open; turned on
    # smoothly (a step in the source stopped one Monte Carlo deck on a too-small timestep)
    g = f"(1-exp(-time/1u))*{TRACK_STEP0 / T_CLK:.6g}*pow({TRACK_RATIO}, time/{T_CLK:.6g})"
    return [f"vcm_{tag} cm_{tag} 0 {cm}",
            f"bvd_{tag} 0 vd_{tag} i={g}*({case.vdd / 2}-v(out_{tag}))/{case.vdd / 2}",
            f"cvd_{tag} vd_{tag} 0 1", f"rvd_{tag} vd_{tag} 0 1e12",
            f"evp_{tag} inp_{tag} cm_{tag} vd_{tag} 0 1"] + dut(tag, case, f"inp_{tag}", f"cm_{tag}", subckt)


def staircase(tag, case, cm=VCM_IN, subckt="kuwen_comp"):
    """vd (INP - INN) at rising edge k: (k - STAIR_N/2) steps for k <= STAIR_N, then back down one
    step a clock; each step taken at mid-reset, a quarter period before its edge."""
    v = [(k - STAIR_N / 2) * STAIR_STEP for k in range(STAIR_N + 1)]
    v += [v[STAIR_N] - j * STAIR_STEP for j in range(1, STAIR_N + 1)]
    pts = [f"0 {cm + v[0]:.9g}"]
    for k in range(1, len(v)):
        tk = T_CLK / 4 + k * T_CLK
        pts += [f"{tk:.9g} {cm + v[k - 1]:.9g}", f"{tk + T_EDGE:.9g} {cm + v[k]:.9g}"]
    # one pair of points a line: ngspice reads a long pwl badly on one line
    return [f"vcm_{tag} cm_{tag} 0 {cm}", f"vst_{tag} inp_{tag} 0 pwl("] + [f"+ {p}" for p in pts] + ["+ )"] + \
        dut(tag, case, f"inp_{tag}", f"cm_{tag}", subckt)


def deck_offset(case, netlist, form="short"):
    """The tracking loop, the staircase, and kuwen_compref at its operating point (one model load)."""
    L = header("comp offset", case, netlist) + reference_netlist(netlist) + [OPTIONS] + \
        tracker("tr", case) + staircase("st", case) + reference_copy("r", case)
    tstop = (2 * STAIR_N + 1) * T_CLK
    ctl = REF_OP + [f"tran 50n {tstop:.6g} 0 1u",
           "wrdata comp_offset.dat v(clk_tr) v(vd_tr) v(out_tr) v(inp_st) v(cm_st) v(out_st)"]
    return bench.deck(L, ctl), ["comp_offset.dat", "comp_ref.dat"]


def tracked_offset(t, vd, clk, vdd, ncycles=N_TRACK):
    """The trip point the loop settled on: the mean of vd at the last four rising edges inside
    the loop's clocks."""
    e = [x for x in _edges(t, clk, vdd) if x < (ncycles + 0.5) * T_CLK][-4:]
    return float(np.mean(np.interp(e, t, vd)))


def measure_offset(res):
    return measure_tracking(res) | measure_ref(res)


def measure_tracking(res):
    d = res["comp_offset.dat"]
    t = d["time"]
    vdd = float(np.max(d["v(clk_tr)"]))
    out = {"offset_systematic": tracked_offset(t, d["v(vd_tr)"], d["v(clk_tr)"], vdd) * 1e3}   # mV
    # hysteresis: the trip going up (first edge deciding 1) minus the trip going down (first edge
    # deciding 0), less one step: a comparator without memory trips between two grid points each
    # way, so up - down is one step (resolution +-1 step)
    edges = _edges(t, d["v(clk_tr)"], vdd)
    vin = np.interp(edges, t, d["v(inp_st)"] - d["v(cm_st)"])
    dec = [float(np.interp(e + T_CLK / 4, t, d["v(out_st)"])) > vdd / 2 for e in edges]
    up = next((vin[k] for k in range(1, STAIR_N + 1) if dec[k]), float("nan"))
    down = next((vin[k] for k in range(STAIR_N + 1, len(edges)) if not dec[k]), float("nan"))
    out["hysteresis"] = float(up - down - STAIR_STEP) * 1e3 if math.isfinite(up) and math.isfinite(down) \
        else float("nan")
    return out


# ---- Monte Carlo ------------------------------------------------------------------------------

def deck_mc(case, netlist, n, seed):
    L = header(f"comp mc seed {seed}", case, netlist, seed=seed) + reference_netlist(netlist) + [OPTIONS]
    # the reference cell's copies only on the schematic: extracted (880 resistors each, with
    # mismatch), one deck's operating point did not converge (gmin and source stepping failed) and
    # the transient's own operating point ran past ngspice's time limit. The extracted Monte Carlo
    # is the comparator's; the thresholds' spread is the schematic's (README).
    with_ref = ".rcx" not in Path(netlist).name
    for k in range(n):
        L += tracker(f"m{k}", case) + (reference_copy(f"q{k}", case) if with_ref else [])
    tstop = (N_TRACK + 0.5) * T_CLK
    ctl = (["op"] + [f"let tl{k} = v(tl_q{k}) - v(rf_q{k})\nlet th{k} = v(th_q{k}) - v(rf_q{k})\n"
                     f"let tm{k} = v(tm_q{k}) - v(rf_q{k})" for k in range(n)] + [
           "wrdata comp_ref_mc.dat " + " ".join(f"tl{k} th{k} tm{k}" for k in range(n))] if with_ref else []) + [
           f"tran 50n {tstop:.6g} 0 1u",
           "wrdata comp_mc.dat v(clk_m0) " + " ".join(f"v(vd_m{k})" for k in range(n))]
    return bench.deck(L, ctl), ["comp_mc.dat"] + (["comp_ref_mc.dat"] if with_ref else [])


def measure_mc(res, n):
    d = res["comp_mc.dat"]
    vdd = float(np.max(d["v(clk_m0)"]))
    out = {"offset_mV": [tracked_offset(d["time"], d[f"v(vd_m{k})"], d["v(clk_m0)"], vdd) * 1e3
                         for k in range(n)]}
    r = res.get("comp_ref_mc.dat")
    if r is not None:
        out |= {f"{v}_mV": [float(r[f"{c}{k}"][0]) * 1e3 for k in range(n)]
                for v, c in (("vtl", "tl"), ("vth", "th"), ("vtm", "tm"))}
    return out


def mc_figures(samples, rows):
    off = np.array(samples["offset_mV"])
    out = []
    if len(off) < 2:
        return out
    sd = float(off.std(ddof=1))
    stats = dict(mean=float(off.mean()), sigma=sd, worst=float(np.abs(off).max()))
    if "offset_sigma" in rows:
        out.append(("offset_sigma", sd, stats))
    vtl = np.array(samples.get("vtl_mV", []))
    if "threshold_sigma" in rows and len(vtl) > 1:
        s = float(vtl.std(ddof=1))
        out.append(("threshold_sigma", s, dict(mean=float(vtl.mean()), sigma=s,
                                                worst=float(np.abs(vtl - vtl.mean()).max()))))
    if "window_error" in rows and len(vtl) > 1:
        # the lower threshold's 3-sigma error as seen by the AGC: comparator offset and the
        # threshold's own spread, independent, at the threshold's nominal level
        s3 = 3 * math.hypot(sd, float(vtl.std(ddof=1)))
        out.append(("window_error", 20 * math.log10(1 + s3 / float(vtl.mean())),
                    dict(mean=float(vtl.mean()), sigma=s3 / 3, worst=s3)))
    return out


BENCHES = {"tran": Bench(deck_tran, measure_tran), "offset": Bench(deck_offset, measure_offset)}
# ten copies a deck (with five a deck, the extracted deck of seed 2 did not converge in 5 minutes)
MC = MonteCarlo(deck_mc, measure_mc, mc_figures, chunk=10, ci_samples=10, full_samples=300, unit="copies")
