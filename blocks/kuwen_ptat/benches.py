"""kuwen_ptat benches: the bias as the gain stage uses it. IOUT sinks into 0.65 V (the amplifier's
IBIAS diode) and IVCM into 0.9 V (the VCM string), from ideal bench sources.

  dc      : operating point (IOUT, supply current), IOUT over VDD 1.71..1.89 V at the case's
            temperature (supply sensitivity), IOUT over -20..85 C at the case's corner (slope)
  startup : VDD ramped 0 to 1.8 V in 10 us (the sinks with it) with no initial guess: the core
            must start by itself
  mc      : copies with their own mismatch, IOUT of each
"""
import re
from pathlib import Path

import numpy as np

from kuwen.bench import header
from kuwen.block import Bench, MonteCarlo
from kuwen.ngspice import WRDATA_OPTS

V_IOUT, V_IVCM = 0.65, 0.9
VDD_SWEEP = (1.71, 1.89)
T_SWEEP = (-20.0, 85.0)
# first guess of the core's nodes: the res_xhigh_po model has a non-physical root with the core off
# (kuwen/bench.py); the guess only starts Newton, the start-up bench checks the core with none
GUESS = {"e2": 0.7, "rtop": 0.75, "ng": 1.3, "pg": 1.1}


def guess_nodes(netlist):
    """The guessed nodes as the netlist names them: the schematic's names, or in an extraction the
    labelled net or its first piece (extresist splits a resistive net into name.tN / name.nN)."""
    text = Path(netlist).read_text()
    out = {}
    for k in GUESS:
        m = re.search(rf"(?<= ){re.escape(k)}(?:\.[tn]\d+)?(?= |$)", text, re.M)
        if m:
            out[k] = m.group(0).lower()
    return out


def copy(tag, vdd, nodes):
    return [f"vdd_{tag} vdd_{tag} 0 {vdd}", f"vm_{tag} io_{tag} 0 {V_IOUT}", f"vmv_{tag} iv_{tag} 0 {V_IVCM}",
            f"xb_{tag} vdd_{tag} 0 io_{tag} iv_{tag} kuwen_ptat",
            ".nodeset " + " ".join(f"v(xb_{tag}.{n})={GUESS[k]}" for k, n in nodes.items())]


def deck_dc(case, netlist, form="short"):
    step_t = 5.0 if form == "short" else 1.0
    L = header("ptat dc", case, netlist, source_stepping=True) + copy("a", case.vdd, guess_nodes(netlist))
    c = ["op", "let iout = i(vm_a)", "let idd = -i(vdd_a)", "wrdata ptat_op.dat iout idd",
         f"dc vdd_a {VDD_SWEEP[0]} {VDD_SWEEP[1]} 0.01", "let iv = i(vm_a)", "wrdata ptat_vdd.dat iv",
         f"dc temp {T_SWEEP[0]} {T_SWEEP[1]} {step_t}", "let it = i(vm_a)", "wrdata ptat_temp.dat it"]
    return "\n".join(L + [".control", WRDATA_OPTS.strip()] + c + [".endc", ".end"]) + "\n", \
        ["ptat_op.dat", "ptat_vdd.dat", "ptat_temp.dat"]


def measure_dc(res):
    op, sv, st = res["ptat_op.dat"], res["ptat_vdd.dat"], res["ptat_temp.dat"]
    i0 = float(op["iout"][0])
    v, iv = sv[list(sv)[0]], sv["iv"]
    t, it = st[list(st)[0]], st["it"]
    return {"output_current": i0 * 1e6, "supply_current": float(op["idd"][0]) * 1e6,
            # %/V: the change of IOUT over the supply range, per volt, of its value at the case
            "supply_sensitivity": float((iv[-1] - iv[0]) / (v[-1] - v[0]) / i0 * 100),
            "temperature_ratio": float(np.interp(T_SWEEP[1], t, it) / np.interp(T_SWEEP[0], t, it))}


def deck_startup(case, netlist, form="short"):
    # The sinks rise with the supply: the amplifier's IBIAS diode and the VCM string hold no 0.65 or
    # 0.9 V while VDD is below them. Held at those voltages from VDD = 0 they forward-biased the
    # copies' drains into the unpowered n-well, and the extracted cell's transient stopped at 7 ns
    # (timestep too small at a pnp collector).
    L = header("ptat start-up", case, netlist)
    L += [f"vdd_a vdd_a 0 pwl(0 0 10u {case.vdd} 200u {case.vdd})", f"vm_a io_a 0 pwl(0 0 10u {V_IOUT})",
          f"vmv_a iv_a 0 pwl(0 0 10u {V_IVCM})", "xb_a vdd_a 0 io_a iv_a kuwen_ptat"]
    c = ["tran 0.1u 200u uic", "let iout = i(vm_a)", "wrdata ptat_start.dat iout"]
    return "\n".join(L + [".control", WRDATA_OPTS.strip()] + c + [".endc", ".end"]) + "\n", ["ptat_start.dat"]


def measure_startup(res):
    d = res["ptat_start.dat"]
    i, t = d["iout"], d["time"]
    final = float(i[-1])
    if final < 0.1e-6:                   # the core never started: no start-up time to speak of
        return {"startup_time": float("nan"), "startup_final": final * 1e6}
    # from the supply ramp's start, the time after which IOUT stays within 10 % of its final value
    off = np.where(np.abs(i - final) > 0.1 * abs(final))[0]
    t90 = float(t[off[-1] + 1]) if len(off) else 0.0
    return {"startup_time": t90 * 1e6, "startup_final": final * 1e6}


def deck_mc(case, netlist, n, seed):
    L = header(f"ptat mc seed {seed}", case, netlist, seed=seed, source_stepping=True)
    nodes = guess_nodes(netlist)
    for k in range(n):
        L += copy(f"m{k}", case.vdd, nodes)
    c = ["op"] + [f"let i{k} = i(vm_m{k})" for k in range(n)] + ["wrdata ptat_mc.dat " + " ".join(f"i{k}" for k in range(n))]
    return "\n".join(L + [".control", WRDATA_OPTS.strip()] + c + [".endc", ".end"]) + "\n", ["ptat_mc.dat"]


def measure_mc(res, n):
    return {"iout_uA": [float(res["ptat_mc.dat"][f"i{k}"][0]) * 1e6 for k in range(n)]}


def mc_figures(samples, rows):
    i = np.array(samples["iout_uA"])
    if "output_current_sigma" not in rows or len(i) < 2:
        return []
    rel = float(i.std(ddof=1) / i.mean() * 100)
    return [("output_current_sigma", rel, dict(mean=float(i.mean()), sigma=float(i.std(ddof=1)),
                                               worst=float(np.abs(i - i.mean()).max())))]


BENCHES = {"dc": Bench(deck_dc, measure_dc), "startup": Bench(deck_startup, measure_startup)}
MC = MonteCarlo(deck_mc, measure_mc, mc_figures, chunk=10, ci_samples=30, full_samples=300, unit="copies")
