"""The hand model: symbolic SMC/SMFFC against the slides and against an independent numeric solve."""
import math

import numpy as np
import pytest
import sympy as sp

from blocks.kuwen_amp.hand import psrr, report, smc


def test_smc_placement_margin_is_49_4():
    # slides :136: 180 - 90 - atan(1/2) - atan(1/4)
    assert smc.pm_from_placement(0.5, 0.25) == pytest.approx(49.4, abs=0.05)


def test_smffc_margin_from_lhp_zero():
    # z1 at 2 GBW (slides :202) and z1 on p2 (gmf1 of :211) both give 75.96 deg; slides print 75
    assert smc.pm_from_placement(0.5, 0.25, 0.5) == pytest.approx(75.96, abs=0.05)
    assert smc.pm_from_placement(0.0, 0.25, 0.0) == pytest.approx(75.96, abs=0.05)


def test_smc_derivation_matches_slides_exactly():
    for k, (_, _, diff) in smc.compare_with_slides("smc").items():
        assert diff == 0, k


def test_smffc_derivation_differs_only_by_the_dropped_rhp_term():
    cmp = smc.compare_with_slides("smffc", {smc.gmf2: 0})
    for k, (_, _, diff) in cmp.items():
        if k == "n1":
            assert sp.simplify(diff + smc.Cm * smc.gp2 / (smc.gm2 * smc.gmL)) == 0
        else:
            assert diff == 0, k


def test_gmf1_condition_cancels_p2():
    v = report.placement_point("smc", "slides")
    v = dict(v, Cp2=v["Cp2"] / 4)          # p2 > 0 so there is a pole to cancel
    g = smc.gmf1_for_cancellation(v)
    z1 = v["gm1"] * v["gm2"] / (g * v["Cm"])
    p2 = v["gp2"] / v["Cp2"] - v["gm2"] * v["gmL"] / (v["gp2"] * v["CL"])
    assert z1 == pytest.approx(p2, rel=1e-9)


@pytest.mark.parametrize("topology", ["smc", "smffc"])
def test_symbolic_h_equals_direct_matrix_solve(topology):
    """sympy's H against numpy solving the 3x3 nodal matrix at each frequency."""
    v = dict(report.placement_point(topology), Cp1=0.2e-12, gmf2=30e-6)
    f = np.logspace(1, 7, 25)
    h_sym = smc.h_of_f(v, f, topology, with_cp1=True)
    ff1 = v["gmf1"] if topology == "smffc" else 0.0
    ff2 = v["gmf2"] if topology == "smffc" else 0.0
    for fi, hs in zip(f, h_sym):
        s = 2j * math.pi * fi
        Y = np.array([
            [v["gp1"] + s * v["Cp1"] + s * v["Cm"], 0, -s * v["Cm"]],
            [-v["gm2"], v["gp2"] + s * v["Cp2"], 0],
            [ff2 - s * v["Cm"], v["gmL"], v["gL"] + s * v["CL"] + s * v["Cm"]],
        ])
        rhs = -np.array([v["gm1"], ff1, 0.0])
        assert np.linalg.solve(Y, rhs)[2] == pytest.approx(hs, rel=1e-6)


def test_full_model_margin_is_its_poles_and_zeros():
    """The full solution's PM equals 180 - sum(atan fu/p) +- sum(atan fu/z) over its own roots, and
    at the slides' placement it sits below 49.4 deg, the RHP zero's lag partly offset by z2."""
    r = report.results()
    x = r[("smc", "poles")]
    fu, pm = x["full"]
    num, den = smc.transfer("smc")
    vals = {smc.SYMS[k]: v for k, v in x["v"].items() if k in smc.SYMS}
    poles = np.roots([float(sp.N(c.subs(vals))) for c in den][::-1])
    zeros = np.roots([float(sp.N(c.subs(vals))) for c in num][::-1])
    w = 2 * math.pi * fu
    lag = sum(math.degrees(math.atan(w / abs(p.real))) for p in poles)
    lead = sum(math.degrees(math.atan(w / abs(z.real))) * (1 if z.real < 0 else -1) for z in zeros)
    assert pm == pytest.approx(180 - lag + lead, abs=0.5)
    z_rhp = max(z.real for z in zeros)
    assert z_rhp > 0
    assert 35 < pm < 49.4           # the RHP zero the placement ignores costs margin
    # the slides' expressions set literally give a complex pair and a margin far from 49.4
    assert r[("smc", "slides")]["full"][1] > 65


def test_psrr_plus_closed_form_agrees_with_node_equations():
    v = dict(GI=2e-8, GII=1e-7, gmI=1e-5, gmII=4e-5, gds6=5e-8, gds7=5e-8, Cc=5e-12, CI=1e-13,
             CII=2e-11)
    f = np.array([0.01, 100.0, 1e3, 1e4])
    ex = 20 * np.log10(np.abs(psrr.psrr_exact(v, f, "+")))
    lec = 20 * np.log10(np.abs(psrr.psrr_lecture(v, f, "+")))
    assert np.max(np.abs(ex - lec)) < 1.0
    assert ex[0] == pytest.approx(psrr.dc_psrr_db(v, "+"), abs=0.5)


def test_conditions_with_beta_scale_the_cm_bound(table):
    """The slides' Cm >= 4 gm1 CL/Gmeff (:144, :211) with gm1 -> beta gm1: the bound scales with
    beta, and the stage's one square meets it while a quarter of the bound does not."""
    from blocks.kuwen_amp import design, sizing
    from blocks.kuwen_amp.hand import loop
    p = sizing.predict(design.DEFAULT, table)
    v = dict(p["ss"], Cm=design.DEFAULT.cm / design.DEFAULT.cm_units)
    beta = loop.feedback_factor(p["sized"]["M1"].cgg)
    c1 = {n: (lhs, rhs, ok) for n, lhs, rhs, ok in loop.conditions_with_beta(v, 1.0)}
    cb = {n: (lhs, rhs, ok) for n, lhs, rhs, ok in loop.conditions_with_beta(v, beta)}
    key = "Cm >= 4 gm1 CL / Gmeff"
    assert cb[key][1] == pytest.approx(beta * c1[key][1], rel=1e-9)
    assert cb[key][2] and not c1[key][2]
    fc_small, pm_small = loop.loop(dict(v, Cm=cb[key][1] / 4), beta)
    assert pm_small < 55


def test_closed_loop_settling_is_first_order_at_high_margin(table):
    """With the margin near 90 deg (all nine squares in the stage) the closed loop is nearly one
    pole at the loop crossover: 1 % in ln(100)/(2 pi fc), within 15 %."""
    from blocks.kuwen_amp import design, sizing
    from blocks.kuwen_amp.hand import loop
    p = sizing.predict(design.DEFAULT, table)
    v = dict(p["ss"], Cm=design.DEFAULT.cm)
    beta = loop.feedback_factor(p["sized"]["M1"].cgg)
    fc, pm = loop.loop(v, beta)
    ts, poles, overshoot, t_slew = loop.settling(v, beta, slew=1e9, t_end=200e-6)
    assert pm > 80 and overshoot < 0.01 and t_slew == 0
    assert ts == pytest.approx(math.log(100) / (2 * math.pi * fc), rel=0.15)
