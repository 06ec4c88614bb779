"""Gain-stage benches (kuwen_pga): gain per code, corners of the pass band, PSRR+, noise, settling,
THD, Monte Carlo of gain and output offset.  Conventions of kuwen/bench.py: every copy of the
stage has its own supply and bits, drives a 20 pF MiM hold capacitor, and bench sources are ideal.
"""
import math
import re
from pathlib import Path

import numpy as np

from kuwen import bench, measure as ms
from kuwen.bench import NOISE_BAND, VCM, header
from kuwen.block import Bench, MonteCarlo
from kuwen.ngspice import WRDATA_OPTS

from .generator import BITS

STEP_V = 0.4                    # V, output step of the settling bench
STEP_T = (5e-6, 55e-6, 105e-6)  # s: step out, step back, record end (50 us a step: 5 x the 10 us row)

CODES_SHORT = (1, 2, 4, 8, 16, 32, 63)     # every bank bit alone, and the top code (CI)
CODES_FULL = tuple(range(1, 2 ** BITS))
TOP = 2 ** BITS - 1
CELL = "kuwen_pga"


def nominal_db(n):
    return 20 * math.log10(n / 2)


GUESS = {"sum": VCM, "vcmf": VCM, "pr1": VCM, "pr2": VCM, "pr3": VCM,
         "ptat/e2": 0.7, "ptat/rtop": 0.75, "ptat/ng": 1.3, "ptat/pg": 1.1}


def names_of(netlist):
    """Where the benches find the nodes they set first guesses on (GUESS) and the PTAT's IBIAS
    output device. In the schematic (and the partly extracted view) the PTAT is instance XBIAS with
    MP3 inside. In the flattened extraction of the whole stage the nets keep their layout labels
    (the PTAT's under Xkuwen_ptat), split into pieces .tN/.nN by extresist where they are
    resistive; the output devices are the PTAT's MP-sized lvt pfets whose drain is the net ibias,
    one per unit of its out_units copy (the layout draws each unit apart), summed."""
    text = Path(netlist).read_text()
    if "Xkuwen_ptat." not in text:
        return {"nodes": {k: k.replace("ptat/", "xxbias.") for k in GUESS}, "bias": ["xxbias.xmp3"]}
    nodes = {}
    for k in GUESS:
        n = k.replace("ptat/", "Xkuwen_ptat.")
        m = re.search(rf"(?<= ){re.escape(n)}(?:\.[tn]\d+)?(?= |$)", text, re.M)
        if not m:
            raise RuntimeError(f"{netlist}: no node {n} (is the net labelled in the layout?)")
        nodes[k] = m.group(0).lower()
    from blocks.kuwen_ptat import generator as ptat_gen
    q = ptat_gen.load_params()
    mp = q["devices"]["MP"]
    found = re.findall(rf"^(X\S+) ibias(?:\.\S+)? \S+ VDD VDD sky130_fd_pr__pfet_01v8_lvt .*w={mp['w']:g} l={mp['l']:g}(?:\s|$)",
                       text, re.M)
    if len(found) != q["out_units"]:
        raise RuntimeError(f"{netlist}: {len(found)} PTAT output devices found (lvt pfet w={mp['w']:g} "
                           f"l={mp['l']:g}, drain on ibias), the PTAT has {q['out_units']}")
    return {"nodes": nodes, "bias": [x.lower() for x in found]}


def bit_sources(tag, case, code, code_to=None, t_switch=None):
    """The gain pins of one copy: DC at `code`, or switching to `code_to` at t_switch (5 ns edges,
    1.8 V logic), only the bits that change."""
    L = []
    for k in range(BITS):
        a, b = (code >> k) & 1, ((code if code_to is None else code_to) >> k) & 1
        va, vb = case.vdd * a, case.vdd * b
        L.append(f"vg{k}_{tag} g{k}_{tag} 0 dc {va}" if a == b else
                 f"vg{k}_{tag} g{k}_{tag} 0 dc {va} pulse({va} {vb} {t_switch} 5n 5n 1 2)")
    return L


def stage(tag, case, vin, out, code, vdd_ac=0, load=True, nodes=None, code_to=None, t_switch=None):
    L = [f"vdd_{tag} vdd_{tag} 0 dc {case.vdd} ac {vdd_ac}"]
    L += bit_sources(tag, case, code, code_to, t_switch)
    L.append(f"xp_{tag} vdd_{tag} 0 {vin} {out} " + " ".join(f"g{k}_{tag}" for k in range(BITS)) + f" {CELL}")
    # First guess of the operating point. The summing node, the filtered VCM and the pseudo-resistor
    # taps have DC paths only through pseudo-resistors, 1e14 ohm and more at -20 C, weaker than the
    # solver's own gmin shunts: from an all-zero guess ngspice found a gmin-made latched state (OUT
    # at VDD, the summing node at 0 V) and, in the PTAT core, a non-physical root of the
    # res_xhigh_po voltage coefficient (e2 at -1.9e8 V). A nodeset only starts Newton there; the
    # solution still satisfies the whole circuit, and the PTAT's own start-up from a supply ramp
    # is checked without any guess (make bias).
    # Every analysis after the first starts from `reset` (deck_ac, deck_mc): a second operating point
    # that started from the first one's solution fell into the latched state at ss -20 C.
    x = f"xp_{tag}"
    nodes = nodes or {k: k.replace("ptat/", "xxbias.") for k in GUESS}
    L.append(".nodeset " + " ".join(f"v({x}.{nodes[k]})={v}" for k, v in GUESS.items()) + f" v({out})={VCM}")
    if load:
        L += bench.hold_cap(tag, out, bottom_parasitic=False)
    return L


def deck_ac(case, netlist, form="short"):
    codes = CODES_SHORT if form == "short" else CODES_FULL
    L = header("pga ac", case, netlist, source_stepping=True)
    nm = names_of(netlist)
    for n in codes:
        L += [f"vin_c{n} in_c{n} 0 dc {VCM} ac 1"] + stage(f"c{n}", case, f"in_c{n}", f"out_c{n}", n, nodes=nm["nodes"])
    L += [f"vin_ps in_ps 0 dc {VCM}"] + stage("ps", case, "in_ps", "out_ps", TOP, vdd_ac=1, nodes=nm["nodes"])
    names = " ".join(f"g{n}" for n in codes)
    bias_devs = [f"@m.xp_c{TOP}.{b}.msky130_fd_pr__pfet_01v8_lvt[id]" for b in nm["bias"]]
    L += [".control", WRDATA_OPTS.strip(), "save all " + " ".join(bias_devs), "op",
          f"let idd = -i(vdd_c{TOP})", "let ibias = " + " + ".join(f"abs({b})" for b in bias_devs),
          f"let vout = v(out_c{TOP})",
          "wrdata pga_op.dat idd ibias vout", "reset", "ac dec 20 0.01 10meg"]
    L += [f"let g{n} = db(v(out_c{n}))\nlet re{n} = real(v(out_c{n}))\nlet im{n} = imag(v(out_c{n}))"
          for n in codes]
    L += ["let gps = db(v(out_ps))",
          f"wrdata pga_ac.dat {names} gps " + " ".join(f"re{n} im{n}" for n in codes), ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_op.dat", "pga_ac.dat"]


def deck_noise(case, netlist, form="short"):
    L = header("pga noise", case, netlist, klu=False, source_stepping=True)
    nm = names_of(netlist)
    L += [f"vin_n in_n 0 dc {VCM} ac 1"] + stage("n", case, "in_n", "out_n", TOP, nodes=nm["nodes"])
    L += [".control", WRDATA_OPTS.strip(), "noise v(out_n) vin_n dec 20 10 1meg", "setplot noise1",
          "wrdata pga_noise.dat inoise_spectrum", ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_noise.dat"]


# Copies per deck in the full form: all 63 codes in one step deck, or 67 code changes in one
# gain-change deck, ran past the runner's 15-minute deck limit; 8 copies a deck take about a minute
# (schematic, tt 27 C), so the full form runs as 8 step decks and 9 gain-change decks per case, in
# parallel (kuwen.block Bench.parts). The short form (CI) stays one deck of 7 and one of 8 copies.
PART = 8


def _parts(items, part):
    return list(items) if part is None else list(items)[part * PART:(part + 1) * PART]


def _n_parts(n):
    return -(-n // PART)


def step_codes(form="short"):
    return CODES_SHORT if form == "short" else CODES_FULL


def deck_step(case, netlist, form="short", part=None):
    codes = _parts(step_codes(form), None if form == "short" else part)
    # Gear integration for the transients: with trapezoidal steps the tt -20 C step bench stopped
    # at the input's falling edge (timestep too small at the PTAT core's ng node).
    L = header("pga step", case, netlist, source_stepping=True) + [".option method=gear"]
    nm = names_of(netlist)
    for n in codes:
        dv = STEP_V / (n / 2)
        L += [f"vin_c{n} in_c{n} 0 pulse({VCM} {VCM - dv:.6f} {STEP_T[0] * 1e6:g}u 2n 2n "
              f"{(STEP_T[1] - STEP_T[0]) * 1e6:g}u {STEP_T[2] * 1e6:g}u)"]
        L += stage(f"c{n}", case, f"in_c{n}", f"out_c{n}", n, nodes=nm["nodes"])
    L += [".control", WRDATA_OPTS.strip(), f"tran 20n {STEP_T[2] * 1e6:g}u 0 20n", "linearize",
          "wrdata pga_step.dat " + " ".join(f"v(out_c{n})" for n in codes), ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_step.dat"]


T_IN, T_SWITCH, T_END = 5e-6, 30e-6, 60e-6     # s: input level applied, code switched, record ends
GAIN_CHANGE_V = 0.4             # V from VCM at the output, at the larger of the two codes


def gain_changes(form="short"):
    """(from, to) code pairs. Short: onto every bank bit alone and the top code from the code below
    (onto 32 from 31, every bit toggling: the largest charge injection), onto 1 from 2, and down from
    32 to 31. Full: onto every code from the code below, and down across every carry."""
    if form == "short":
        return [(2, 1)] + [(b - 1, b) for b in CODES_SHORT if b > 1] + [(32, 31)]
    up = [(2, 1)] + [(b - 1, b) for b in CODES_FULL if b > 1]
    return up + [(2 ** k, 2 ** k - 1) for k in range(2, BITS)]


def deck_gain_change(case, netlist, form="short", part=None):
    """The AGC's move: a held input level (the envelope of the OOK signal) at T_IN, then the code
    switches at T_SWITCH with that signal present. Every copy's output settles to 1 % of its new
    value (output minus its DC before the input arrived); charge injection of the bank's switches
    and the glitch of the bits that toggle are in the record."""
    L = header("pga gain change", case, netlist, source_stepping=True) + [".option method=gear"]
    nm = names_of(netlist)
    pairs = _parts(gain_changes(form), None if form == "short" else part)
    for a, b in pairs:
        t = f"k{a}_{b}"
        dv = GAIN_CHANGE_V / (max(a, b) / 2)
        # the input's DC is the stage's own common mode (its filtered VCM, INP), as the first stage's
        # output gives the second: the bench's 0.9 V against a VCM of 0.87-0.95 V over temperature
        # would add a DC step of (n_b - n_a)/2 times that difference to every code change
        L += [f"ein_{t} dc_{t} 0 xp_{t}.{nm['nodes']['vcmf']} 0 1",
              f"vin_{t} in_{t} dc_{t} pulse(0 {-dv:.6f} {T_IN} 2n 2n 1 2)"]
        L += stage(t, case, f"in_{t}", f"out_{t}", a, nodes=nm["nodes"], code_to=b, t_switch=T_SWITCH)
    L += [".control", WRDATA_OPTS.strip(), f"tran 20n {T_END} 0 20n", "linearize",
          "wrdata pga_gain_change.dat " + " ".join(f"v(out_k{a}_{b})" for a, b in pairs), ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_gain_change.dat"]


GAIN_CHANGE_ALLOWANCE_DB = 0.5      # the gain_error row's allowance


def settle_to_value(t, v, t_switch, t_end, expected, tol=0.01):
    """Time after t_switch until v stays within tol of its new value; the value is the output's
    mean over the last 5 us before t_end, measured from the output's DC before the input arrived.
    That value must be the new code's (`expected`, from the output's DC) within the gain-error
    allowance: a stage whose code change has not yet reached the output (charge parked on a
    high-impedance node) has no settling figure (NaN), however still its output lies."""
    zero = v[t < T_IN].mean()
    final = v[(t > t_end - 5e-6) & (t < t_end)].mean()
    if not (final - zero) / expected > 0 or abs(20 * math.log10((final - zero) / expected)) > GAIN_CHANGE_ALLOWANCE_DB:
        return float("nan")
    band = tol * abs(final - zero)
    w = t >= t_switch
    bad = np.where(np.abs(v[w] - final) > band)[0]
    return float(t[w][bad[-1]] - t_switch) if len(bad) else 0.0


LOOP_BAND = (1e3, 1e7)          # Hz: where the loop gain is read from the closed-loop response


def loop_margin(f, h, code):
    """Phase margin and crossover of the stage's loop from its closed-loop response h = OUT/VIN.
    With the asymptotic-gain model h = G_inf T/(1 + T) (the direct feedthrough, Cin Cf/(Ctot CL),
    is 1e-4 of G_inf and left out), G_inf = -code/2 exactly (the MiM ratio), so
    T = X/(1 - X), X = h/G_inf. Read in LOOP_BAND only: below 1 kHz the pseudo-resistors make G_inf
    a high-pass and X is not the loop's."""
    w = (f >= LOOP_BAND[0]) & (f <= LOOP_BAND[1])
    x = h[w] / (-code / 2)
    T = x / (1 - x)
    lf, mag = np.log10(f[w]), np.log10(np.abs(T))
    idx = np.where((mag[:-1] >= 0) & (mag[1:] < 0))[0]
    if len(idx) == 0:
        return float("nan"), float("nan")
    i = idx[0]
    a = mag[i] / (mag[i] - mag[i + 1])
    ph = np.degrees(np.unwrap(np.angle(T)))
    ph -= 360 * np.round(ph[0] / 360)
    return 180.0 + float(ph[i] + a * (ph[i + 1] - ph[i])), float(10 ** (lf[i] + a * (lf[i + 1] - lf[i])))


def deck_thd(case, netlist, form="short"):
    L = header("pga thd", case, netlist, source_stepping=True) + [".option method=gear"]
    nm = names_of(netlist)
    for tag, vpp in (("a", 0.8), ("b", 1.2)):
        L += [f"vin_{tag} in_{tag} 0 dc {VCM} sin({VCM} {vpp / 2 / (TOP / 2):.6f} 1k)"]
        L += stage(tag, case, f"in_{tag}", f"out_{tag}", TOP, nodes=nm["nodes"])
    L += [".control", WRDATA_OPTS.strip(), "tran 1u 12m 8m 1u", "linearize",
          "wrdata pga_thd.dat v(out_a) v(out_b)", ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_thd.dat"]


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
                gains[n] = ms.at(f, ac[k], 1e3)
                errs[n] = gains[n] - nominal_db(n)
                hps[n], lps[n] = ms.band_corners(f, ac[k], gains[n])
        codes = sorted(gains)
        out["gain_by_code"] = gains
        out["gain_error"] = max(abs(e) for e in errs.values())
        out["gain_step_error"] = max(abs((gains[b] - gains[a]) - (nominal_db(b) - nominal_db(a)))
                                     for a, b in zip(codes, codes[1:]))
        out["hp_corner"] = max(hps.values())
        out["lp_corner"] = min(lps.values()) / 1e3
        out["psrr_plus_1k"] = gains[TOP] - ms.at(f, ac["gps"], 1e3)
        pms = {n: loop_margin(f, ac[f"re{n}"] + 1j * ac[f"im{n}"], n) for n in codes if f"re{n}" in ac}
        if pms:
            out["loop_pm_by_code"] = {n: v[0] for n, v in pms.items()}
            out["loop_crossover_by_code"] = {n: v[1] / 1e3 for n, v in pms.items()}
            out["loop_phase_margin"] = min(v[0] for v in pms.values())
    if "pga_noise.dat" in res:
        nz = res["pga_noise.dat"]
        out["noise_band"] = ms.noise_rms(nz["frequency"], nz["inoise_spectrum"], NOISE_BAND) * 1e6
    if "pga_step.dat" in res:
        d = res["pga_step.dat"]
        t = d["time"]
        t0, t1, t2 = STEP_T
        by = {int(k[7:-1]): max(ms.settle(t, d[k], t0, t1), ms.settle(t, d[k], t1, t2)) * 1e6
              for k in d if k.startswith("v(out_c")}
        out["settling_by_code"] = by
        out["settling_1pct"] = max(by.values())
    if "pga_gain_change.dat" in res:
        d = res["pga_gain_change.dat"]
        by = {}
        for k in d:
            if k.startswith("v(out_k"):
                a, b = (int(x) for x in k[7:-1].split("_"))
                expected = (b / 2) * GAIN_CHANGE_V / (max(a, b) / 2)        # inverting: OUT rises
                by[f"{a}->{b}"] = settle_to_value(d["time"], d[k], T_SWITCH, T_END, expected) * 1e6
        out["gain_change_by_code"] = by
        out["settling_gain_change"] = float("nan") if any(math.isnan(x) for x in by.values()) else max(by.values())
    if "pga_thd.dat" in res:
        for key, col, vpp in (("thd", "v(out_a)", 0.8), ("output_swing_thd", "v(out_b)", 1.2)):
            m = ms.thd_fit(res["pga_thd.dat"][col])
            # a THD figure counts only at the swing it is specified at: a stage stuck at a rail or
            # with its bias off has no distortion to speak of, and its row must fail, not pass
            out[key] = m["thd"] if abs(m["thd_vpp"] / vpp - 1) < 0.1 else float("nan")
            out[key + "_vpp"] = m["thd_vpp"]
    return out


MC_CODES = (1, 32, 63)


def deck_mc(case, netlist, n, seed):
    """n copies at each of MC_CODES, each copy with its own mismatch and its 20 pF load: gain at
    1 kHz, the loop's phase margin, and the output's DC against the stage's own VCM (the offset
    that eats the output swing)."""
    L = header(f"pga mc seed {seed}", case, netlist, seed=seed, source_stepping=True)
    nm = names_of(netlist)
    tags = [f"m{c}_{i}" for c in MC_CODES for i in range(n)]
    for t in tags:
        code = int(t[1:].split("_")[0])
        L += [f"vin_{t} in_{t} 0 dc {VCM} ac 1"]
        # with the hold capacitor: the loop's phase margin is read from this copy's response
        L += stage(t, case, f"in_{t}", f"out_{t}", code, nodes=nm["nodes"])
    L += [".control", WRDATA_OPTS.strip(), "op"]
    L += [f"let o_{t} = v(out_{t}) - v(xp_{t}.vcm)" for t in tags]
    # from 1 kHz (the gain's frequency) over the loop's crossover, about 100 kHz
    L += ["wrdata pga_mc_op.dat " + " ".join(f"o_{t}" for t in tags), "reset", "ac dec 10 1k 2meg"]
    L += [f"let r_{t} = real(v(out_{t}))\nlet i_{t} = imag(v(out_{t}))" for t in tags]
    L += ["wrdata pga_mc_ac.dat " + " ".join(f"r_{t} i_{t}" for t in tags), ".endc", ".end"]
    return "\n".join(L) + "\n", ["pga_mc_op.dat", "pga_mc_ac.dat"]


def measure_mc(res, n):
    """Output offset (mV), gain error at 1 kHz (dB) and loop phase margin (deg) of every copy."""
    off, gerr, pm = [], [], []
    ac = res["pga_mc_ac.dat"]
    f = ac["frequency"]
    for c in MC_CODES:
        for i in range(n):
            t = f"m{c}_{i}"
            h = ac[f"r_{t}"] + 1j * ac[f"i_{t}"]
            off.append(float(res["pga_mc_op.dat"][f"o_{t}"][0]) * 1e3)
            gerr.append(ms.at(f, 20 * np.log10(np.abs(h)), 1e3) - nominal_db(c))
            pm.append(loop_margin(f, h, c)[0])
    return {"offset_mV": off, "gain_error_dB": gerr, "loop_pm": pm}


def mc_figures(samples, rows):
    """output_offset_sigma: spread of OUT - VCM over every copy; gain_error_mc: the worst copy's
    gain error against n/2."""
    off, g = np.array(samples["offset_mV"]), np.array(samples["gain_error_dB"])
    pm = np.array(samples.get("loop_pm", []))
    out = []
    if "loop_phase_margin_mc" in rows and len(pm) > 1:
        out.append(("loop_phase_margin_mc", float(pm.min()),
                    dict(mean=float(pm.mean()), sigma=float(pm.std(ddof=1)), worst=float(pm.min()))))
    if "output_offset_sigma" in rows and len(off) > 1:
        out.append(("output_offset_sigma", float(off.std(ddof=1)),
                    dict(mean=float(off.mean()), sigma=float(off.std(ddof=1)), worst=float(np.abs(off).max()))))
    if "gain_error_mc" in rows and len(g) > 1:
        out.append(("gain_error_mc", float(np.abs(g).max()),
                    dict(mean=float(g.mean()), sigma=float(g.std(ddof=1)), worst=float(np.abs(g).max()))))
    return out


# one measurement per bench: each reads only its own data file
BENCHES = {"ac": Bench(deck_ac, measure), "noise": Bench(deck_noise, measure),
           "step": Bench(deck_step, measure, parts=lambda form: 1 if form == "short" else _n_parts(len(step_codes(form)))),
           "gain_change": Bench(deck_gain_change, measure,
                                parts=lambda form: 1 if form == "short" else _n_parts(len(gain_changes(form)))),
           "thd": Bench(deck_thd, measure)}
# MC_CHUNK copies per code per deck (3 codes: 12 stages per deck); samples count copies per code
MC = MonteCarlo(deck_mc, measure_mc, mc_figures, chunk=4,
                ci_samples=30, full_samples=100, unit="copies per code at codes 1, 32, 63")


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
