"""Gain-stage benches (kuwen_pga): gain per code, corners of the pass band, PSRR+, noise, settling,
THD, Monte Carlo of gain and output offset.  Same conventions as kuwen/benches.py: every copy of the
stage has its own supply and bits, drives a 20 pF MiM hold capacitor, and bench sources are ideal.
"""
import math
from pathlib import Path

import numpy as np

from kuwen import BUILD, benches
from kuwen import ngspice as ng
from kuwen.benches import Case, VCM, _at, _cross, _settle, header

CODES_SHORT = (1, 2, 4, 8, 16, 31)
CODES_FULL = tuple(range(1, 32))
TOP = 31
NOISE_BAND = benches.NOISE_BAND
CELL = "kuwen_pga"


def nominal_db(n):
    return 20 * math.log10(n / 2)


def stage(tag, case, vin, out, code, vdd_ac=0, load=True):
    bits = [(code >> k) & 1 for k in range(5)]
    L = [f"vdd_{tag} vdd_{tag} 0 dc {case.vdd} ac {vdd_ac}"]
    L += [f"vg{k}_{tag} g{k}_{tag} 0 dc {case.vdd if b else 0}" for k, b in enumerate(bits)]
    L.append(f"xp_{tag} vdd_{tag} 0 {vin} {out} " + " ".join(f"g{k}_{tag}" for k in range(5)) + f" {CELL}")
    if load:
        L += [f"xcl_{tag}_{i} {out} 0 sky130_fd_pr__cap_mim_m3_1 w={benches.CL_SIDE} l={benches.CL_SIDE}"
              for i in range(benches.CL_UNITS)]
    return L


def deck_ac(case, netlist, form="short"):
    codes = CODES_SHORT if form == "short" else CODES_FULL
    L = header("pga ac", case, netlist)
    for n in codes:
        L += [f"vin_c{n} in_c{n} 0 dc {VCM} ac 1"] + stage(f"c{n}", case, f"in_c{n}", f"out_c{n}", n)
    L += [f"vin_ps in_ps 0 dc {VCM}"] + stage("ps", case, "in_ps", "out_ps", TOP, vdd_ac=1)
    names = " ".join(f"g{n}" for n in codes)
    bias_dev = "@m.xp_c31.xxbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]"
    L += [".control", ng.WRDATA_OPTS.strip(), "save all " + bias_dev, "op",
          f"let idd = -i(vdd_c{TOP})", f"let ibias = abs({bias_dev})", "let vout = v(out_c31)",
          "wrdata pga_op.dat idd ibias vout", "ac dec 20 0.01 10meg"]
    L += [f"let g{n} = db(v(out_c{n}))" for n in codes]
    L += ["let gps = db(v(out_ps))", f"wrdata pga_ac.dat {names} gps", ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_op.dat", "pga_ac.dat"]


def deck_noise(case, netlist, form="short"):
    L = header("pga noise", case, netlist)
    L += [f"vin_n in_n 0 dc {VCM} ac 1"] + stage("n", case, "in_n", "out_n", TOP)
    L += [".control", ng.WRDATA_OPTS.strip(), "noise v(out_n) vin_n dec 20 10 1meg", "setplot noise1",
          "wrdata pga_noise.dat inoise_spectrum", ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_noise.dat"]


def deck_step(case, netlist, form="short"):
    codes = CODES_SHORT if form == "short" else CODES_FULL
    L = header("pga step", case, netlist)
    for n in codes:
        dv = benches.STEP_V / (n / 2)
        L += [f"vin_c{n} in_c{n} 0 pulse({VCM} {VCM - dv:.6f} 5u 2n 2n 95u 200u)"]
        L += stage(f"c{n}", case, f"in_c{n}", f"out_c{n}", n)
    L += [".control", ng.WRDATA_OPTS.strip(), "tran 20n 200u 0 20n", "linearize",
          "wrdata pga_step.dat " + " ".join(f"v(out_c{n})" for n in codes), ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_step.dat"]


def deck_thd(case, netlist, form="short"):
    L = header("pga thd", case, netlist)
    for tag, vpp in (("a", 0.8), ("b", 1.2)):
        L += [f"vin_{tag} in_{tag} 0 dc {VCM} sin({VCM} {vpp / 2 / (TOP / 2):.6f} 1k)"]
        L += stage(tag, case, f"in_{tag}", f"out_{tag}", TOP)
    L += [".control", ng.WRDATA_OPTS.strip(), "tran 1u 12m 8m 1u", "linearize",
          "wrdata pga_thd.dat v(out_a) v(out_b)", ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_thd.dat"]


DECKS = {"pga_ac": deck_ac, "pga_noise": deck_noise, "pga_step": deck_step, "pga_thd": deck_thd}


def _corners(f, g, gmid):
    lf = np.log10(f)
    i = int(np.argmax(g))
    lo = _cross(lf[:i + 1][::-1], g[:i + 1][::-1], gmid - 3.0)
    hi = _cross(lf[i:], g[i:], gmid - 3.0)
    return 10 ** lo, 10 ** hi


def measure(res):
    out = {}
    if "pga_op.dat" in res:
        op, ac = res["pga_op.dat"], res["pga_ac.dat"]
        out["supply_current"] = float(op["idd"][0]) * 1e6
        out["bias_current"] = float(op["ibias"][0]) * 1e6
        out["output_dc"] = float(op["vout"][0])
        f = ac["frequency"]
        gains, errs, hps, lps = {}, {}, {}, {}
        for k in ac:
            if k.startswith("g") and k[1:].isdigit():
                n = int(k[1:])
                gains[n] = _at(f, ac[k], 1e3)
                errs[n] = gains[n] - nominal_db(n)
                hps[n], lps[n] = _corners(f, ac[k], gains[n])
        codes = sorted(gains)
        out["gain_by_code"] = gains
        out["gain_error"] = max(abs(e) for e in errs.values())
        out["gain_step_error"] = max(abs((gains[b] - gains[a]) - (nominal_db(b) - nominal_db(a)))
                                     for a, b in zip(codes, codes[1:]))
        out["hp_corner"] = max(hps.values())
        out["lp_corner"] = min(lps.values()) / 1e3
        out["psrr_plus_1k"] = gains[TOP] - _at(f, ac["gps"], 1e3)
    if "pga_noise.dat" in res:
        nz = res["pga_noise.dat"]
        fn, en = nz["frequency"], nz["inoise_spectrum"]
        w = (fn >= NOISE_BAND[0]) & (fn <= NOISE_BAND[1])
        out["noise_band"] = float(np.sqrt(np.trapezoid(en[w] ** 2, fn[w]))) * 1e6
    if "pga_step.dat" in res:
        d = res["pga_step.dat"]
        t = d["time"]
        by = {int(k[7:-1]): max(_settle(t, d[k], 5e-6, 100e-6), _settle(t, d[k], 100e-6, 200e-6)) * 1e6
              for k in d if k.startswith("v(out_c")}
        out["settling_by_code"] = by
        out["settling_1pct"] = max(by.values())
    if "pga_thd.dat" in res:
        for key, col in (("thd", "v(out_a)"), ("output_swing_thd", "v(out_b)")):
            m = benches.measure_thd({"thd.dat": {"v(out_th)": res["pga_thd.dat"][col]}})
            out[key] = m["thd"]
            out[key + "_vpp"] = m["thd_vpp"]
    return out


def jobs_for(case, netlist, form, tag, which=tuple(DECKS)):
    out = []
    for b in which:
        text, files = DECKS[b](case, Path(netlist).resolve(), form)
        out.append(ng.Job(b, text, BUILD / "sim" / tag / case.key / b, files))
    return out


def deck_mc(case, netlist, n, seed):
    """n copies at the top code, each with its own mismatch: gain at 1 kHz and output DC."""
    L = header(f"pga mc seed {seed}", case, netlist, seed=seed)
    for i in range(n):
        L += [f"vin_m{i} in_m{i} 0 dc {VCM} ac 1"] + stage(f"m{i}", case, f"in_m{i}", f"out_m{i}", TOP, load=False)
    L += [".control", ng.WRDATA_OPTS.strip(), "op"]
    L += [f"let o{i} = v(out_m{i}) - {VCM}" for i in range(n)]
    L += ["wrdata pga_mc_op.dat " + " ".join(f"o{i}" for i in range(n)), "ac lin 1 1k 1k"]
    L += [f"let a{i} = db(v(out_m{i}))" for i in range(n)]
    L += ["wrdata pga_mc_ac.dat " + " ".join(f"a{i}" for i in range(n)), ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_mc_op.dat", "pga_mc_ac.dat"]


def measure_mc(res, n):
    off = [float(res["pga_mc_op.dat"][f"o{i}"][0]) * 1e3 for i in range(n)]
    gerr = [float(res["pga_mc_ac.dat"][f"a{i}"][0]) - nominal_db(TOP) for i in range(n)]
    return off, gerr


def open_16x(netlist_text: str) -> str:
    """Planted fault: the 16x bank group cut from the summing node. Each cut capacitor's top plate
    is tied to its own bottom plate (a plate left floating has no DC path and upsets the operating
    point in simulation; electrically both remove the group from the gain)."""
    lines = netlist_text.splitlines()
    out, hit = [], 0
    for i, l in enumerate(lines):
        if i >= 1 and lines[i - 1].startswith("xCI4_") and l.startswith("+ sum bot4"):
            l = l.replace("+ sum bot4", "+ bot4 bot4")
            hit += 1
        out.append(l)
    if hit != 16:
        raise RuntimeError(f"expected 16 capacitors of the 16x group, found {hit}")
    return "\n".join(out) + "\n"


def main(argv=None):
    """`make pga`: the gain-stage benches at the CI cases; reports/kuwen_pga_prelim.md."""
    import json
    import sys
    from kuwen import REPORTS, bias
    net = bias.write_netlist()
    cases = benches.CI_CASES
    jobs, owner = [], []
    for c in cases:
        js = jobs_for(c, net, "short", "pga")
        jobs += js
        owner += [c.key] * len(js)
    res = ng.run_all(jobs, progress="pga benches")
    vals = {}
    for k, r in zip(owner, res):
        vals.setdefault(k, {}).update(measure(r))
    keys = ["supply_current", "bias_current", "output_dc", "gain_error", "gain_step_error", "hp_corner",
            "lp_corner", "psrr_plus_1k", "noise_band", "settling_1pct", "thd", "output_swing_thd"]
    units = ["µA", "µA", "V", "dB", "dB", "Hz", "kHz", "dB", "µV rms", "µs", "dB", "dB (1.2 Vpp)"]
    L = ["# kuwen_pga: first measurements (issue 4, in progress)", "",
         "Generated by `make pga`: short benches at the CI cases against `spec/kuwen_pga.yaml`. Not a "
         "sign-off: no Monte Carlo, no full corner set yet. Codes 1, 2, 4, 8, 16, 31 (gain n/2), "
         "20 pF MiM load, VIN ideal.", "",
         "| figure | unit | " + " | ".join(vals) + " |", "|---|---|" + "---|" * len(vals)]
    for k, u in zip(keys, units):
        L.append(f"| {k} | {u} | " + " | ".join(f"{v.get(k, float('nan')):.4g}" for v in vals.values()) + " |")
    L += ["", "PSRR+ at 1 kHz is below the brief's 50 dB at some cases; the supply path through the "
          "PTAT bias is under investigation (issue 4 stays open).", ""]
    from kuwen import check, spec
    doc = spec.load("kuwen_pga")
    recs = check.records(doc, {"cases": vals}, view="schematic")
    table = check.table(recs)
    fails, _ = check.summary(recs)
    check.write_json(recs, "kuwen_pga", "schematic")
    L += ["## Against spec/kuwen_pga.yaml (CI cases)", "", "```", table, "```", "",
          f"{len(recs) - len(fails)} records pass, {len(fails)} fail: "
          + (", ".join(sorted({f"{r['row']} at {r['corner']}" for r in fails})) or "none") + ".", ""]
    (REPORTS / "kuwen_pga_prelim.md").write_text("\n".join(L))
    (BUILD / "results").mkdir(parents=True, exist_ok=True)
    (BUILD / "results" / "pga_ci.json").write_text(json.dumps(vals, indent=1, default=float))
    print("\n".join(L))
    return 1 if fails else 0


if __name__ == "__main__":
    import sys
    sys.exit(main())
