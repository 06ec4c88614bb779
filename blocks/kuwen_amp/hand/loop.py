"""The amplifier inside the gain stage's loop: loop gain with the feedback factor, the SMC/SMFFC
stability conditions with it, and 1 % settling per code from the closed-loop poles, slew included.

Milestone one applied the slides' stability rule GBW <= p2/2 <= p3/4 (refs/smc-smffc-ncff-slides.txt
:140 for SMC, :206-207 for SMFFC) and its consequence Cm >= 4 gm1 CL/Gmeff (:144, :211) to the
stage. Those lines place the crossover of the loop gain A(s), i.e. they assume unity-gain feedback.
In kuwen_pga the loop gain is T(s) = beta A(s) with

    beta = Cf / (Cf + bank + Cpar),

and since the idle bank plates go to VCM every unit of the 63-unit bank loads the summing node at
every code: beta is the same at every code, 2/(65 + Cpar/Cu), about 1/36. The crossover of T is
beta GBW, and the slides' conditions hold with gm1 replaced by beta gm1:

    beta gm1/Cm <= p2/2 <= p3/4,   i.e.   Cm >= 4 beta gm1 CL / Gmeff.

So the stage can run the amplifier with a Cm about 1/beta smaller than a unity-gain loop needs,
at the same current. The lower bound on Cm in the stage then comes from the node-1 capacitance Cp1
(the gates of MF and M5A, about 3 pF), which the slides' model leaves out: with Cm small against
Cp1 the inner Miller loop (node 1 -> output -> Cm -> node 1) crosses over at p3 Cm/(Cm + Cp1), and
the outer crossover must stay below it. The full three-node model with Cp1 (smc.h_of_f) is what is
evaluated below, over the number of Cm squares; the sweep is the hand version of the what-if that
set `cm_stage_units` (blocks/kuwen_amp/design.py).
"""
import math
import warnings

import numpy as np
import sympy as sp
from scipy import signal

from blocks.kuwen_amp import design
from blocks.kuwen_amp.hand import smc
from kuwen import gain_plan

REF = "refs/smc-smffc-ncff-slides.txt"
F = np.logspace(-2, 8, 4001)
STEP_V = 0.4            # V at the output: the settling benches' step
TOL = 0.01


def feedback_factor(cpar):
    """beta of kuwen_pga's loop: Cf over Cf + the whole bank + the amplifier's input capacitance."""
    cu = 0.1e-12
    return gain_plan.feedback_factor(cpar_units=cpar / cu)


def loop(v, beta, topology="smffc"):
    """Crossover (Hz) and phase margin of T = beta A from the full three-node model."""
    h = smc.h_of_f(v, F, topology, with_cp1=True)
    return smc.margins(F, beta * h)


def closed_loop(v, beta, topology="smffc"):
    """Closed-loop A/(1 + beta A) as numerator and denominator polynomials (descending powers)."""
    num, den = smc.transfer(topology, with_cp1=True)
    vals = {smc.SYMS[k]: x for k, x in v.items() if k in smc.SYMS}
    n = np.array([float(sp.N(c.subs(vals))) for c in num])
    d = np.array([float(sp.N(c.subs(vals))) for c in den])
    n = np.pad(n, (0, len(d) - len(n)))
    return n[::-1], (d + beta * n)[::-1]


def settling(v, beta, slew, topology="smffc", step=STEP_V, t_end=60e-6):
    """1 % settling of an output step: linear response from the closed-loop poles, the first part
    slew-limited where the linear response would ask for more than the slew rate (V/s).
    Returns (t_settle, poles, overshoot, t_slew)."""
    num, den = closed_loop(v, beta, topology)
    # time in microseconds (s = 1e6 s_us) for a well-conditioned polynomial
    k = np.arange(len(den))[::-1].astype(float)
    numu, denu = num * 1e6 ** k[-len(num):], den * 1e6 ** k
    t = np.linspace(0, t_end * 1e6, 60001)
    with warnings.catch_warnings():
        # the numerator's leading coefficients are tiny (zeros far above the band): scipy warns,
        # and test_closed_loop_settling_is_first_order_at_high_margin checks the result
        warnings.simplefilter("ignore", signal.BadCoefficients)
        sys_ = signal.lti(numu / denu[-1], denu / denu[-1])
        _, y = signal.step(sys_, T=t)
    y = y / y[-1]
    rate = np.max(np.abs(np.diff(y)) / np.diff(t)) * step * 1e6       # V/s the linear step asks for
    t_slew = 0.0
    if rate > slew:
        # slew until the remaining error is what the linear response can take at the slew rate
        wc = rate / step
        t_slew = (step - slew / wc) / slew
        step = slew / wc
    bad = np.where(np.abs(y - 1) > TOL * STEP_V / step)[0]
    t_lin = t[bad[-1]] * 1e-6 if len(bad) else 0.0
    poles = np.roots(den)
    return t_slew + t_lin, poles, float(max(y.max() - 1, 0.0)), t_slew


def conditions_with_beta(v, beta):
    """The slides' conditions (:140-144, :206-211) with gm1 -> beta gm1: (name, lhs, rhs, ok)."""
    vb = dict(v, gm1=beta * v["gm1"])
    return smc.conditions(vb | {"gmf1": v.get("gmf1", 0)}, "smc")


def review(pred, d=design.DEFAULT):
    """Everything the hand-model report and the milestone need, from `sizing.predict`."""
    v_full = dict(pred["ss"])
    cpar = pred["sized"]["M1"].cgg
    beta = feedback_factor(cpar)
    unit = d.cm / d.cm_units
    slew_full = min(d.i1 / d.cm, 2 * d.iout / d.cl)
    out = {"beta": beta, "cpar": cpar, "unit_cm": unit, "rows": []}
    sweep = [(f"{d.cm_stage_units} of {d.cm_stage / d.cm_stage_units * 1e12:.2f} pF (stage, CMFULL low)", d.cm_stage)]
    sweep += [(f"{n} of {unit * 1e12:.2f} pF" + (" (CMFULL high)" if n == d.cm_units else ""), n * unit)
              for n in range(1, d.cm_units + 1)]
    for label, cm in sweep:
        v = dict(v_full, Cm=cm)
        fc, pm = loop(v, beta)
        sr = min(d.i1 / cm, 2 * d.iout / d.cl)
        ts, poles, os_, tsl = settling(v, beta, sr)
        out["rows"].append(dict(label=label, cm=cm, fc=fc, pm=pm, ts=ts, overshoot=os_, t_slew=tsl,
                                slew=sr, poles=poles, cm_min=4 * beta * v["gm1"] * d.cl / pred["gmeff"]))
    out["stage"] = out["rows"][0]
    # unity gain with the full Cm: the op-amp's own use (CMFULL high): the stage's square and the
    # other squares of the unity-gain array
    cm_full = d.cm_stage + (d.cm_units - d.cm_stage_units) * unit
    slew_full = min(d.i1 / cm_full, 2 * d.iout / d.cl)
    fc1, pm1 = loop(dict(v_full, Cm=cm_full), 1.0)
    ts1, _, os1, tsl1 = settling(dict(v_full, Cm=cm_full), 1.0, slew_full)
    out["unity"] = dict(fc=fc1, pm=pm1, ts=ts1, overshoot=os1, t_slew=tsl1, slew=slew_full, cm=cm_full)
    # milestone one's reading: the full Cm and beta = 1/(1 + G) at the top code
    g_top = 63 / 2
    fco, pmo = loop(dict(v_full, Cm=d.cm), beta)
    tso, _, _, _ = settling(dict(v_full, Cm=d.cm), beta, slew_full)
    out["milestone_rule"] = dict(ts_formula=gain_plan.settling_1pct(pred["gbw"], g_top), fc=fco, pm=pmo, ts=tso)
    out["cond_stage"] = conditions_with_beta(dict(v_full, Cm=out["stage"]["cm"]), beta)
    out["cond_unity"] = smc.conditions(dict(v_full, Cm=d.cm) | {"gmf1": v_full.get("gmf1", 0)}, "smc")
    out["need_fc"] = math.log(1 / TOL) / (2 * math.pi * 10e-6)
    # per code: beta does not depend on the code, so neither do the closed-loop poles
    out["codes"] = [(c, gain_plan.stage_gain_db(c), beta, out["stage"]["ts"])
                    for c in gain_plan.BINARY_CODES + (63,)]
    return out


def lines(r, d=design.DEFAULT):
    """The report section (markdown lines)."""
    st = r["stage"]
    L = ["## The amplifier inside the gain stage: loop gain with the feedback factor", "",
         f"`blocks/kuwen_amp/hand/loop.py`. The stage's idle bank plates go to VCM, so its loop gain is "
         f"T = beta A at every code with beta = Cf/(Cf + 63 Cu + Cpar) = 2/(65 + {r['cpar'] / 0.1e-12:.1f}) = "
         f"1/{1 / r['beta']:.1f} (Cpar = the input pair's {r['cpar'] * 1e12:.2f} pF). The slides' conditions "
         f"({REF}:140-144, :206-211) place the crossover of A, i.e. unity gain; in the stage they hold with "
         "gm1 replaced by beta gm1. Milestone one applied them at beta = 1 and so relaxed the settling row "
         "to 100 µs: that revision rested on the unity-gain rule and is withdrawn.", "",
         f"1 % in 10 µs needs a loop crossover of at least ln(100)/(2π 10 µs) = {r['need_fc'] / 1e3:.0f} kHz.", "",
         "| Cm squares on node 1 | Cm (pF) | loop crossover beta GBW (kHz) | loop PM (°) | slew (V/µs) "
         "| 1 % settling, 0.4 V (µs) | of it slewing (µs) | overshoot |", "|---|---|---|---|---|---|---|---|"]
    for x in r["rows"]:
        L.append(f"| {x['label']} | {x['cm'] * 1e12:.2f} | {x['fc'] / 1e3:.1f} | {x['pm']:.1f} | "
                 f"{x['slew'] * 1e-6:.2f} | {x['ts'] * 1e6:.1f} | {x['t_slew'] * 1e6:.1f} | {x['overshoot'] * 100:.0f} % |")
    u = r["unity"]
    mr = r["milestone_rule"]
    slides_min = next(x for x in r["cond_stage"] if x[0].startswith("Cm"))[2]
    L += ["", f"The condition with beta asks Cm >= 4 beta gm1 CL/Gmeff = {slides_min * 1e12:.2f} pF with the "
          f"slides' Gmeff = gm2 gmL/gp2 ({st['cm_min'] * 1e12:.2f} pF with the push-pull gmf2 counted); below a "
          "square the node-1 capacitance Cp1 (MF's and M5A's gates, about 3 pF, not in the slides' model) "
          "takes the margin: the inner Miller loop crosses over at p3 Cm/(Cm + Cp1). One square of the "
          "unity-gain array (1.44 pF) crosses at about the 73 kHz that 10 µs needs and leaves no margin; "
          f"the stage's square is {d.cm_stage * 1e12:.2f} pF (22 µm), which settles in "
          f"{st['ts'] * 1e6:.1f} µs with PM {st['pm']:.0f}° here and keeps 65° at the top code in the "
          "transistor-level stage (a what-if with the step bench put 0.8 pF at 14 % overshoot). With all nine squares in the stage the loop "
          f"crosses at {mr['fc'] / 1e3:.1f} kHz and settles in {mr['ts'] * 1e6:.0f} µs (milestone one's formula "
          f"ln(100)(1 + G)/(2π GBW) gives {mr['ts_formula'] * 1e6:.0f} µs at G = 31.5; the stage signed off with "
          "nine squares and 31 codes measured 45-55 µs).", "",
          f"**Two uses, one cell.** Pin CMFULL high joins the other eight squares through a transmission "
          f"gate (Cm = {u['cm'] * 1e12:.2f} pF): the op-amp alone in unity gain crosses at {u['fc'] / 1e3:.0f} kHz with PM {u['pm']:.0f}° "
          f"(its GBW and phase_margin rows), and settles a 0.4 V step in {u['ts'] * 1e6:.1f} µs "
          f"({u['t_slew'] * 1e6:.1f} µs of it slewing at {u['slew'] * 1e-6:.2f} V/µs). kuwen_pga ties CMFULL "
          "to VSS. A code-dependent Cm array was not chosen, because the stage's beta does not depend on "
          "the code; a compensation pin to node 1 would hand the high-impedance node to the outside.", "",
          "Stability conditions in the stage (the stage's square, gm1 -> beta gm1; frequencies in rad/s):", "",
          "| condition | value | bound | met |", "|---|---|---|---|"]
    for n, lhs, rhs, ok in r["cond_stage"]:
        L.append(f"| {n.replace('gm1', 'beta gm1')} | {lhs:.3g} | {rhs:.3g} | {'yes' if ok else 'no'} |")
    L += ["", "The gp2/Cp2 condition is met by the diode-loaded stage 2 in both uses. Per code (the "
          "closed-loop poles depend on beta alone, so every code has the same settling for the same "
          "output step):", "",
          "| code | gain (dB) | beta | 1 % settling, 0.4 V (µs) |", "|---|---|---|---|"]
    for c, g, b, ts in r["codes"]:
        L.append(f"| {c} | {g:.2f} | 1/{1 / b:.1f} | {ts * 1e6:.1f} |")
    poles = sorted(st["poles"], key=lambda p: abs(p))
    L += ["", "Closed-loop poles of the stage (the stage's square), Hz: " + ", ".join(
        f"{abs(p) / (2 * math.pi) / 1e3:.1f} k" + (f" (damping {-p.real / abs(p):.2f})" if abs(p.imag) > 1e-6 * abs(p) else "")
        for p in poles) + ".", ""]
    return L
