"""SMC and SMFFC three-stage amplifiers: transfer function from the node equations.

Small-signal model (refs/smc-smffc-ncff-slides.txt:101-124 for SMC, :170-190 for SMFFC):
  node 1 (first-stage output) : gm1 into gp1 || Cp1, Miller capacitor Cm from node 1 to the output
  node 2 (second-stage output): gm2 from node 1 into gp2 || Cp2 (a low-gain, wide-band stage),
                                feedforward gmf1 from the input (SMFFC only)
  output                       : gmL from node 2 and feedforward gmf2 from node 1 (the push-pull
                                pair of slide :164) into gL || CL
The symbolic transfer function is solved here from those KCL equations; the slides' pole/zero
expressions are then recovered as limits of the exact coefficients, not typed in.
"""
from functools import lru_cache

import numpy as np
import sympy as sp

s = sp.symbols("s")
gm1, gm2, gmL, gmf1, gmf2 = sp.symbols("g_m1 g_m2 g_mL g_mf1 g_mf2", positive=True)
gp1, gp2, gL = sp.symbols("g_p1 g_p2 g_L", positive=True)
Cp1, Cp2, CL, Cm = sp.symbols("C_p1 C_p2 C_L C_m", positive=True)
vin = sp.symbols("v_in")
SYMS = dict(gm1=gm1, gm2=gm2, gmL=gmL, gmf1=gmf1, gmf2=gmf2, gp1=gp1, gp2=gp2, gL=gL,
            Cp1=Cp1, Cp2=Cp2, CL=CL, Cm=Cm)

Gmeff = gm2 * gmL / gp2          # slides :108


def node_equations(topology: str):
    """KCL at the three nodes, currents leaving each node summed to zero."""
    v1, v2, vo = sp.symbols("v1 v2 v_o")
    ff1 = gmf1 if topology == "smffc" else 0
    ff2 = gmf2 if topology == "smffc" else 0
    eqs = [
        sp.Eq(gm1 * vin + (gp1 + s * Cp1) * v1 + s * Cm * (v1 - vo), 0),   # inverting 1st stage
        sp.Eq(-gm2 * v1 + ff1 * vin + (gp2 + s * Cp2) * v2, 0),              # non-inverting 2nd
        sp.Eq(gmL * v2 + ff2 * v1 + (gL + s * CL) * vo + s * Cm * (vo - v1), 0),  # inverting 3rd
    ]
    return eqs, (v1, v2, vo)


@lru_cache(maxsize=None)
def transfer(topology: str = "smc", with_cp1: bool = False):
    """Exact H(s) = vo/vin as (numerator, denominator) polynomials in s, denominator d0 = 1."""
    eqs, (v1, v2, vo) = node_equations(topology)
    sol = sp.solve(eqs, (v1, v2, vo), dict=True)[0]
    h = sp.together(sol[vo] / vin)
    if not with_cp1:
        h = h.subs(Cp1, 0)
    num, den = sp.fraction(sp.together(h))
    num, den = sp.Poly(sp.expand(num), s), sp.Poly(sp.expand(den), s)
    d0 = den.coeff_monomial(1)
    num = [sp.simplify(c / d0) for c in reversed(num.all_coeffs())]
    den = [sp.simplify(c / d0) for c in reversed(den.all_coeffs())]
    return num, den            # ascending powers of s


def approximations(topology: str = "smc"):
    """The slides' forms, taken as limits of the exact coefficients.

    Dominant p1 (gp1, gL -> 0, i.e. high-impedance nodes 1 and output) splits the denominator into
    (1 + s/p1)(1 + a s + b s^2): a = d2/d1, b = d3/d1 to leading order. The quadratic's roots give
    p2 + p3 = a/b and p2*p3 = 1/b; the slides take p3 = Gmeff/CL and p2 = a/b - p3.
    """
    num, den = transfer(topology)
    eps = sp.symbols("epsilon", positive=True)
    small = {gp1: eps * gp1, gL: eps * gL}

    def lead(expr):
        """Leading term of expr as gp1, gL -> 0 (expr ~ c * eps^k; returns c * eps^k at eps=1)."""
        e = sp.simplify(expr.subs(small, simultaneous=True))
        for k in range(3, -4, -1):
            c = sp.limit(e * eps ** k, eps, 0)
            if c != 0:
                return sp.simplify(c / eps ** k).subs(eps, 1)
        raise ValueError(f"no leading term for {expr}")

    A0 = lead(num[0])
    inv_p1 = lead(den[1])
    a = lead(den[2] / den[1])
    b = lead(den[3] / den[1])
    n1, n2 = lead(num[1] / num[0]), lead(num[2] / num[0])
    return dict(A0=A0, p1=sp.simplify(1 / inv_p1), a=a, b=b, n1=n1, n2=n2,
                p3=sp.simplify(1 / a), p2=sp.simplify(a / b - 1 / a), p23_product=sp.simplify(1 / b))


# The slides' expressions, written once here only to be compared with the derived ones.
SLIDES = {
    "smc": dict(
        A0=gm1 * gm2 * gmL / (gp1 * gp2 * gL),                                  # :132
        p1=gp1 * gp2 * gL / (gm2 * gmL * Cm),                                    # :114
        p2=gp2 / Cp2 - Gmeff / CL,                                               # :116
        p3=Gmeff / CL,                                                           # :118
        n1=-Cm / Gmeff,                                                          # :106 numerator
        n2=-Cm * Cp2 / (gm2 * gmL),
    ),
    "smffc": dict(
        A0=gm1 * gm2 * gmL / (gp1 * gp2 * gL),                                   # :198
        p1=gp1 * gp2 * gL / (gm2 * gmL * Cm),                                    # :184
        p2=gp2 / Cp2 - Gmeff / CL,                                               # :185
        p3=Gmeff / CL,                                                           # :186
        n1=gmf1 * Cm / (gm1 * gm2),                                              # :176 numerator
        n2=-Cm * Cp2 / (gm2 * gmL),
    ),
}


def compare_with_slides(topology: str = "smc", extra_subs=None):
    """Derived-minus-slide for each expression; zero (simplified) where they agree.

    For SMFFC the slides' equations carry gmf2 = 0 in the numerator's s term (:172-176); the
    comparison is made with gmf2 = 0 and a separate check shows what gmf2 adds.
    """
    ap = approximations(topology)
    subs = extra_subs or {}
    out = {}
    for k, ref in SLIDES[topology].items():
        d = sp.simplify((ap[k] - ref).subs(subs))
        out[k] = (ap[k], ref, d)
    return out


def h_of_f(values: dict, f, topology="smc", with_cp1=True):
    """The full (unapproximated) H at frequencies f, from the exact polynomials."""
    num, den = transfer(topology, with_cp1=with_cp1)
    vals = {SYMS[k]: v for k, v in values.items() if k in SYMS}
    nc = [float(sp.N(c.subs(vals))) for c in num]
    dc = [float(sp.N(c.subs(vals))) for c in den]
    jw = 2j * np.pi * np.asarray(f)
    return np.polyval(nc[::-1], jw) / np.polyval(dc[::-1], jw)


def h_approx_of_f(values: dict, f, topology="smc"):
    """The slides' factored approximate H (numerator quadratic over dominant pole x quadratic)."""
    ap = approximations(topology)
    vals = {SYMS[k]: v for k, v in values.items() if k in SYMS}
    ev = {k: float(sp.N(v.subs(vals))) for k, v in ap.items()}
    sw = 2j * np.pi * np.asarray(f)
    return ev["A0"] * (1 + ev["n1"] * sw + ev["n2"] * sw ** 2) / (
        (1 + sw / ev["p1"]) * (1 + ev["a"] * sw + ev["b"] * sw ** 2))


def margins(f, h):
    """Unity-gain frequency and phase margin of a loop gain sampled on a log grid.

    The phase is unwrapped from the lowest frequency and referred to the DC phase, taken as the
    multiple of 180 deg nearest to the first sample: start the grid well below the dominant pole.
    """
    mag = np.abs(h)
    ph = np.unwrap(np.angle(h))
    i = np.where((mag[:-1] >= 1) & (mag[1:] < 1))[0]
    if len(i) == 0:
        return float("nan"), float("nan")
    i = i[0]
    x = (np.log(mag[i])) / (np.log(mag[i]) - np.log(mag[i + 1]))
    fu = float(np.exp(np.log(f[i]) + x * (np.log(f[i + 1]) - np.log(f[i]))))
    phu = ph[i] + x * (ph[i + 1] - ph[i])
    ph0 = np.pi * np.round(ph[0] / np.pi)
    return fu, float(180.0 - np.degrees(ph0 - phu))


# ---- stability conditions (slides :140-144 SMC, :206-211 SMFFC) ---------------------------------

def cm_min(gm1_, gm2_, gmL_, gp2_, CL_):
    """Cm >= 4 gm1 CL / Gmeff: places GBW at a quarter of p3 (slides :144)."""
    return 4 * gm1_ * CL_ * gp2_ / (gm2_ * gmL_)


def conditions(v: dict, topology="smc"):
    """Each stability condition as (name, lhs, rhs, ok)."""
    Gm = v["gm2"] * v["gmL"] / v["gp2"]
    gbw = v["gm1"] / v["Cm"]
    p2 = v["gp2"] / v["Cp2"] - Gm / v["CL"]
    p3 = Gm / v["CL"]
    rows = [
        ("Cm >= 4 gm1 CL / Gmeff", v["Cm"], cm_min(v["gm1"], v["gm2"], v["gmL"], v["gp2"], v["CL"]),
         v["Cm"] >= cm_min(v["gm1"], v["gm2"], v["gmL"], v["gp2"], v["CL"]) * (1 - 1e-9)),
        ("gp2/Cp2 > Gmeff/CL", v["gp2"] / v["Cp2"], Gm / v["CL"], v["gp2"] / v["Cp2"] > Gm / v["CL"]),
        ("GBW <= p2/2", gbw, p2 / 2, gbw <= p2 / 2 * (1 + 1e-9)),
        ("GBW <= p3/4", gbw, p3 / 4, gbw <= p3 / 4 * (1 + 1e-9)),
    ]
    if topology == "smffc":
        want = gmf1_for_cancellation(v)
        rows.append(("gmf1 cancels p2 (slides :211)", v["gmf1"], want,
                     abs(v["gmf1"] - want) <= 0.05 * want))
    return rows


def gmf1_for_cancellation(v: dict):
    """gmf1 that puts the LHP zero z1 = gm1 gm2/(gmf1 Cm) on p2 (slides :211, g02 = gp2, gm3 = gmL)."""
    return (v["gm1"] * v["gm2"] * v["gp2"] * v["Cp2"] * v["CL"]
            / ((v["gp2"] ** 2 * v["CL"] - v["gm2"] * v["gmL"] * v["Cp2"]) * v["Cm"]))


def pm_from_placement(gbw_over_p2=0.5, gbw_over_p3=0.25, gbw_over_z1=0.0, gbw_over_p1=None):
    """PM from pole/zero placement (slides :134-136, :200-202); p1 -> 0 gives its full 90 deg."""
    lag1 = 90.0 if gbw_over_p1 is None else np.degrees(np.arctan(gbw_over_p1))
    return float(180 - lag1 - np.degrees(np.arctan(gbw_over_p2)) - np.degrees(np.arctan(gbw_over_p3))
                 + np.degrees(np.arctan(gbw_over_z1)))


def h_poles_zeros_of_f(v: dict, f, topology="smc"):
    """H built from the slides' separate pole and zero expressions (SMC :114-124, SMFFC :184-190)."""
    gmeff = v["gm2"] * v["gmL"] / v["gp2"]
    a0 = v["gm1"] * v["gm2"] * v["gmL"] / (v["gp1"] * v["gp2"] * v["gL"])
    p1 = v["gp1"] * v["gp2"] * v["gL"] / (v["gm2"] * v["gmL"] * v["Cm"])
    p2 = v["gp2"] / v["Cp2"] - gmeff / v["CL"]
    p3 = gmeff / v["CL"]
    sw = 2j * np.pi * np.asarray(f)
    if topology == "smc":
        z1 = gmeff / v["Cm"]                                   # RHP
        z2 = v["gp2"] / v["Cp2"] + gmeff / v["Cm"]             # LHP
        num = (1 - sw / z1) * (1 + sw / z2)
    else:
        z1 = v["gm1"] * v["gm2"] / (v["gmf1"] * v["Cm"])       # LHP
        z2 = v["gmf1"] * v["gmL"] / (v["gm1"] * v["Cp2"]) + z1  # RHP
        num = (1 + sw / z1) * (1 - sw / z2)
    return a0 * num / ((1 + sw / p1) * (1 + sw / p2) * (1 + sw / p3))
