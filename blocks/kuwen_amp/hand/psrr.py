"""Two-stage op-amp PSRR in unity-gain feedback (refs/settling-psrr-feedback-lecture.txt:114-170).

PSRR+ is solved from the lecture's two KCL equations (:118, :120) and compared with its
closed-form approximation (:135-141).  PSRR- uses the same two nodes with the supply entering
through gds7 of the second-stage sink instead (our derivation; the lecture gives only the result,
:145-151).  Used to cross-check the PSRR bench of the amplifier at low frequency.
"""
import numpy as np
import sympy as sp

s = sp.symbols("s")
GI, GII, gmI, gmII, gds6, gds7, Cc, CI, CII = sp.symbols(
    "G_I G_II g_mI g_mII g_ds6 g_ds7 C_c C_I C_II", positive=True)
SYMS = dict(GI=GI, GII=GII, gmI=gmI, gmII=gmII, gds6=gds6, gds7=gds7, Cc=Cc, CI=CI, CII=CII)


def supply_gain(which: str = "+"):
    """Vo/Vsupply in unity-gain feedback, exact from the two node equations."""
    v1, vo, vs = sp.symbols("v1 v_o v_s")
    if which == "+":
        eqs = [sp.Eq(GI * vs, (GI + s * Cc + s * CI) * v1 - (gmI + s * Cc) * vo),        # :118
               sp.Eq((gmII + gds6) * vs, (gmII - s * Cc) * v1 + (GII + s * Cc + s * CII) * vo)]  # :120
    else:
        eqs = [sp.Eq(0, (GI + s * Cc + s * CI) * v1 - (gmI + s * Cc) * vo),
               sp.Eq(gds7 * vs, (gmII - s * Cc) * v1 + (GII + s * Cc + s * CII) * vo)]
    sol = sp.solve(eqs, (v1, vo), dict=True)[0]
    return sp.simplify(sol[vo] / vs)


def psrr_exact(values: dict, f, which="+"):
    h = supply_gain(which)
    fn = sp.lambdify(s, h.subs({SYMS[k]: v for k, v in values.items()}), "numpy")
    return 1.0 / np.asarray(fn(2j * np.pi * np.asarray(f, dtype=float)))


def psrr_lecture(v: dict, f, which="+"):
    """The lecture's closed forms: PSRR+ (:135-141) and PSRR- (:145-151)."""
    sw = 2j * np.pi * np.asarray(f, dtype=float)
    gb = v["gmI"] / v["Cc"]
    pz = v["gmII"] / v["CII"]
    if which == "+":
        a0 = v["gmI"] * v["gmII"] / (v["GI"] * v["gds6"])
        wp = gb / a0
    else:
        a0 = v["gmI"] * v["gmII"] / (v["GI"] * v["gds7"])
        wp = v["GI"] / (v["Cc"] + v["CII"])
    return a0 * (1 + sw / gb) * (1 + sw / pz) / (1 + sw / wp)


def dc_psrr_db(v: dict, which="+"):
    g = v["gds6"] if which == "+" else v["gds7"]
    return 20 * np.log10(v["gmI"] * v["gmII"] / (v["GI"] * g))
