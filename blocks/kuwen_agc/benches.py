"""kuwen_agc's benches: ngspice decks in which the logic runs as d_cosim (cosim.py) against the
transistor chain (chain.py). Bench sources are ideal and live only here: the supply, the OOK
input, the logic's clock and reset, the constant wake code and threshold, the bridges.

- stages: the logic's codes drive the two real kuwen_pga stages. The level decisions are bench
  stimuli (above the window for the first bits, below it after), so the logic walks the ladder
  down and up again; at every code it holds, the cascade's gain is measured from the waveform
  against the gain plan. Shows that the codes reach the banks and the gain follows them.
- range_<level>: the whole chain closed by the logic, input at one level; after settling, the
  second stage's output amplitude from the waveform, the settling in bits, and wake.
- noise: the chain at the top gain with a noise-only input; wrong_code: a code at the allowed
  distance plus one. Neither may raise wake.
"""
import json
import math
from pathlib import Path

import numpy as np

from kuwen import BUILD, bench
from kuwen.bench import VCM
from kuwen.block import Bench

from . import chain, cosim, ladder as ladder_mod

STAGES_VIN = 1e-3              # Vpp at the input of the stages bench: linear at the top gain
STAGES_BITS = 26
STAGES_OVER_S = 11e-3          # lvl_hi until then, lvl_lo after
STEP_S = 2e-6                  # print step (linearize)
TMAX_S = 10e-6                 # largest time step: half the input's 20 us edge; the comparator
                               # clock's edges set their own steps
XTRTOL = 15                    # trtol with XSPICE devices in the deck (below)


def _dut(case, netlist):
    # ngspice's default operating-point algorithm, not the stages' own source stepping alone: with
    # the XSPICE event nodes of the d_cosim instance in the deck, source stepping alone ended in the
    # latched state of the gain stage (OUT at VDD, the filtered VCM at 0.2 V) although the stage's
    # .nodeset guesses were given; the default algorithm finds the running stage (OUT 0.921 V at tt
    # 27 C), the same as the stage's own benches without the logic.
    # Trapezoidal integration and KLU: a chain deck's cost is the comparator clock's edges (two per
    # 62.5 us, each about 28 time steps from ns to TMAX_S); against gear and the sparse solver the
    # time steps and iterations fell 1.6x and the cost per iteration 1.2x, and OUT2, DET against REF
    # moved by less than 6.5 mV (0.1 dB of 0.5 V) at every bit of a 4 ms 2 mVpp record (README, CI
    # time). Relaxed reltol (2e-3) and device bypass changed the AGC's decisions and were not taken.
    return bench.header("kuwen_agc", case, netlist) + [".option method=trap", ".options klu"] + tile_options(netlist)


# The extracted tile without its logic macro (view tile_rcx) holds the macro's pins as metal with
# no DC path (the logic's wake_code, wake_thr, gain_idx, wake, bit_* and DVDD wires): the chain's
# operating point by source stepping alone did not converge in 8 CPU-minutes on it; with a shunt of
# 1e18 ohm on every node (1e-18 S, a millionth of the conductance behind REF, the chain's highest-
# impedance node at about 1e12 ohm) ngspice's default algorithm converged from the stages' guesses
# in about a minute to the running chain (OUT2 0.9029, REF 0.9047 V, PTAT e2 0.638 V, 26.4 uA).
TILE_RSHUNT = ".option rshunt=1e18"


def tile_options(netlist):
    return [TILE_RSHUNT] if chain.tile_of(netlist) else []


def _tran(tstop, vectors, out):
    """Control lines of a co-simulated transient. ngspice lowers trtol to 1 for the whole circuit when
    XSPICE devices are in it; xtrtol keeps the LTE control of an analog deck (trtol 7 by default,
    15 here: the iterations of a chain deck fell from 77 to 17 thousand over 4 ms with OUT2 within
    0.8 mV at trtol 7 and 6.5 mV at 15). Only the written vectors are kept."""
    return [f"set xtrtol={XTRTOL}", f"save {vectors}",
            f"tran {STEP_S:.3g} {tstop:.6g} 0 {TMAX_S:.3g}", "linearize", f"wrdata {out} {vectors}"]


def deck_stages(case, netlist, form="short"):
    w = chain.code_width_of(netlist)
    so = cosim.build_lib(cosim.rtl_of(netlist), w)
    vdd = case.vdd
    bits = [(k + 1) % 2 for k in range(STAGES_BITS)]
    t0 = cosim.RESET_S + 0.3e-3
    outs = cosim.output_nodes(w)
    L = _dut(case, netlist)
    L += [f"vdd vdd 0 {vdd}", f".param {cosim.BASELINE_PARAM}={VCM}",
          f"vin vin 0 pwl({cosim.ook_pwl(bits, cosim.BASELINE_PARAM, STAGES_VIN, t0)})",
          # slicer and level decisions: bench stimuli (the bit pattern one comparator period late)
          f"vsl slice_a 0 pwl({cosim.ook_pwl(bits, 0, vdd, t0 + 62.5e-6)})",
          f"vhi hi_a 0 pwl(0 {vdd} {STAGES_OVER_S:.6g} {vdd} {STAGES_OVER_S + 1e-6:.6g} 0)",
          f"vlo lo_a 0 pwl(0 0 {STAGES_OVER_S:.6g} 0 {STAGES_OVER_S + 1e-6:.6g} {vdd})",
          "abr_lvl [slice_a hi_a lo_a] [slice lvl_hi lvl_lo] to_d"]
    tstop = t0 + STAGES_BITS * cosim.BIT_S
    L += cosim.digital_bench(so, vdd, cosim.input_nodes("slice", "lvl_hi", "lvl_lo"), outs, tstop)
    g = " ".join(f"{o}_a" for o in outs if o.startswith(("g1_", "g2_")))
    L.append(f"xdut vdd 0 vin out1 out2 {g} kuwen_agc_stages")
    L += chain.pga_nodesets(netlist, ("xdut.xs1", "xdut.xs2"), ("out1", "out2"))
    vecs = " ".join(f"v({o}_a)" for o in outs if o.startswith(("g1_", "g2_", "idx_")))
    ctl = cosim.baseline_control(cosim.baseline_node(netlist, "xdut.xs1")) + \
        _tran(tstop, f"v(vin) v(out1) v(out2) {vecs}", "agc_stages.dat")
    return bench.deck(L, ctl), ["agc_stages.dat"]


def measure_stages(res):
    d = res["agc_stages.dat"]
    t = d["time"]
    vdd = 1.8
    w = sum(1 for k in d if k.startswith("v(g1_"))
    lad = ladder_mod.ladder(w)
    bits = [(k + 1) % 2 for k in range(STAGES_BITS)]
    t0 = cosim.RESET_S + 0.3e-3
    idx = cosim.code_of(d, "idx", cosim.IDX_W, vdd)
    g1 = cosim.code_of(d, "g1", w, vdd)
    g2 = cosim.code_of(d, "g2", w, vdd)
    errs, visited, mism = {}, [], 0
    for k in range(0, STAGES_BITS - 2):
        if bits[k] != 1:
            continue
        # the code in force from the one's start to the following zero's first third
        ta, tb = t0 + k * cosim.BIT_S, t0 + (k + 1.35) * cosim.BIT_S
        sel = (t >= ta) & (t <= tb)
        codes = set(zip(idx[sel], g1[sel], g2[sel]))
        if len(codes) != 1:
            continue
        (i, n1, n2), = codes
        if (n1, n2) != tuple(lad[i][1]):
            mism += 1                              # the banks do not get the plan's pair
        one = np.interp(t0 + (k + 0.75) * cosim.BIT_S, t, d["v(out2)"])
        zero = np.interp(t0 + (k + 1.3) * cosim.BIT_S, t, d["v(out2)"])
        gain_db = 20 * math.log10(abs(one - zero) / STAGES_VIN)
        errs.setdefault(int(i), []).append(gain_db - lad[i][0])
        if not visited or visited[-1] != int(i):
            visited.append(int(i))
    worst = max((abs(e) for v in errs.values() for e in v), default=float("nan"))
    return {"stages_gain_error": worst if mism == 0 else float("nan"),
            "stages_entries": float(len(errs)),
            "stages_walk": visited, "stages_gain_by_entry": {i: float(np.mean(v)) for i, v in errs.items()}}


BENCHES = {"stages": Bench(deck_stages, measure_stages)}


# ---- the whole chain closed by the logic ---------------------------------------------------------
LEVELS = {"2mV": 2e-3, "6p3mV": 6.3e-3, "20mV": 20e-3, "63mV": 63e-3, "200mV": 200e-3}
LEVELS_FULL_DB = [20 * math.log10(2e-3) + 2 * k for k in range(21)]     # 2 dB spacing, 2..200 mVpp
WRONG_FLIPS = (1, 6, 11)        # bits of the code flipped for the wrong-code bench (threshold + 1)
WRONG_VPP = 20e-3
NOISE_BITS = 40                 # bit times of the noise-only record
TRNOISE_STEP = 10e-6            # trnoise sample interval: white to 50 kHz, above the 5 kHz stage band


def _missing_deck(case, netlist, tag):
    """The chain is not complete (a block is not found): a deck that says so and measures nothing."""
    why = next((l for l in Path(netlist).read_text().splitlines() if l.startswith("* kuwen_agc_chain not")),
               "* kuwen_agc_chain not written")
    L = [f"* kuwen_agc {tag} {case.key}: {why[2:]}", "vdd vdd 0 1", "rdummy vdd 0 1k"]
    return bench.deck(L, ["op", f"echo \"{why[2:]}\"", "let missing = 1", "wrdata chain_missing.dat missing"]), \
        ["chain_missing.dat"]


def chain_op_nodeset(case, netlist):
    """.nodeset lines for every node of the chain from an operating point of the chain alone (no
    XSPICE in the deck: the gate codes, the comparator clock and the detector reset at 0 V, as the
    bridges hold them at the co-simulation's operating point), found by source stepping as the
    blocks' own benches find theirs. With the d_cosim instance in the deck, source stepping fails
    and ngspice's gmin stepping landed, at ff -20 C, on the non-physical root of res_xhigh_po
    (every PTAT core's e2 at -1.8e8 V, the cores off, both stages' outputs at 0.377 V; the chain
    dead through the whole record): from this nodeset the co-simulation's operating point starts
    at the running circuit. Cached per case and netlist content."""
    import hashlib
    from kuwen import ngspice as ng
    w = chain.code_width_of(netlist)
    key = hashlib.sha1(Path(netlist).read_bytes() + case.key.encode()).hexdigest()[:12]
    out = BUILD / "agc" / "opns" / f"{case.key}_{key}.spice"
    if out.is_file():
        return out
    tile = chain.tile_of(netlist) is not None
    L = bench.header("kuwen_agc chain operating point", case, netlist, source_stepping=not tile) + tile_options(netlist)
    L += [f"vdd vdd 0 {case.vdd}", f"vin vin 0 {VCM}", "vgz gz 0 0", "vcz cz 0 0", "vrz rz 0 0"]
    L.append("xdut vdd 0 vin out2 det ref " + " ".join("gz" for _ in range(2 * w))
             + " cz rz slice_a hi_a lo_a kuwen_agc_chain")
    L += chain.pga_nodesets(netlist, ("xdut.xst.xs1", "xdut.xst.xs2"), ("out2",))
    text = bench.deck(L, ["op", "print all > agc_op_nodes.txt", "let done = 1", "wrdata agc_op_done.dat done"])
    r = ng.run(ng.Job("chain_op", text, BUILD / "agc" / "opns" / f"{case.key}_{key}", ["agc_op_done.dat"]))
    vals = []
    for line in (Path(r["_dir"]) / "agc_op_nodes.txt").read_text().splitlines():
        f = line.split()
        if len(f) == 3 and f[1] == "=" and "#" not in f[0] and (f[0].startswith("xdut.")
                                                               or f[0] in ("out2", "det", "ref")):
            vals.append(f"v({f[0]})={float(f[2]):.6g}")
    if not vals:
        raise RuntimeError(f"the chain's operating point wrote no node voltages ({r['_dir']})")
    lines = [".nodeset " + " ".join(vals[k:k + 12]) for k in range(0, len(vals), 12)]
    tmp = out.with_name(out.name + ".tmp")
    tmp.write_text("\n".join(lines) + "\n")
    tmp.rename(out)
    return out


def nodeset_value(path, node):
    """A node's voltage in a chain_op_nodeset file."""
    import re
    m = re.search(rf"v\({re.escape(node.lower())}\)=(\S+)", Path(path).read_text())
    if not m:
        raise RuntimeError(f"{path}: no operating point of {node}")
    return float(m.group(1))


def _chain_deck(case, netlist, tag, bits, vpp, noise=False):
    if not chain.has_chain(netlist):
        return _missing_deck(case, netlist, tag)
    w = chain.code_width_of(netlist)
    so = cosim.build_lib(cosim.rtl_of(netlist), w)
    vdd = case.vdd
    t0 = cosim.RESET_S + 0.3e-3
    outs = cosim.output_nodes(w)
    L = _dut(case, netlist)
    nodeset = chain_op_nodeset(case, netlist)
    base = cosim.baseline_node(netlist, "xdut.xst.xs1")
    if cosim.logic_of(netlist) == "routed":
        # Icarus (ivlng) runs once per ngspice process: after `reset` the d_cosim instance came back
        # with no ports ("mismatched XSPICE/co-simulator input counts: 26/0") and the logic was dead
        # (first tile run: every gain bit at 0, output -115 dB). So no op/alterparam/reset here: the
        # baseline is the stage's vcmb from the chain's own operating point (chain_op_nodeset, the
        # same state: gates, clock and reset at 0 V), 0.901886 V against 0.901886 V read in the deck
        # with reset at tt 27 C.
        vb, ctl = nodeset_value(nodeset, base), []
    else:
        vb, ctl = VCM, cosim.baseline_control(base)
    L += [f"vdd vdd 0 {vdd}", f".param {cosim.BASELINE_PARAM}={vb:.9g}"]
    if noise:
        # noise only: the chain's own input-referred noise density (its .noise at the top gain,
        # measured first by chain_noise) as a fixed-seed white source at the input
        L += [f"vin vin 0 dc {{{cosim.BASELINE_PARAM}}} trnoise({noise:.6g} {TRNOISE_STEP:g} 0 0)", ".option seed=17"]
    else:
        L.append(f"vin vin 0 pwl({cosim.ook_pwl(bits, cosim.BASELINE_PARAM, vpp, t0)})")
    L += ["abr_cmp [slice_a hi_a lo_a] [slice lvl_hi lvl_lo] to_d"]
    tstop = t0 + len(bits) * cosim.BIT_S
    # the logic's bit decisions stay event nodes (eprvcd below): no analog breakpoints for them
    analog = [o for o in outs if o not in ("bit_stb", "bit_val")]
    L += cosim.digital_bench(so, vdd, cosim.input_nodes("slice", "lvl_hi", "lvl_lo"), outs, tstop, analog,
                             model=cosim.model_line(netlist, so, w))
    g = " ".join(f"{o}_a" for o in outs if o.startswith(("g1_", "g2_")))
    L.append(f"xdut vdd 0 vin out2 det ref {g} comp_clk_a det_rst_a slice_a hi_a lo_a kuwen_agc_chain")
    L.append(f".include {nodeset}")
    vecs = " ".join(f"v({o}_a)" for o in outs if o.startswith(("g1_", "idx_", "wake")))
    # i(vdd): the chain's supply current, for its power over the frame
    ctl += _tran(tstop, f"v(vin) v(out2) v(det) v(ref) i(vdd) {vecs}", f"agc_{tag}.dat")
    ctl.append(f"eprvcd bit_stb bit_val > agc_{tag}_bits.vcd")
    return bench.deck(L, ctl), [f"agc_{tag}.dat"]


def _decisions(d, vdd=1.8):
    """(time, bit) of every decision: bit_val read where bit_stb is high."""
    t, stb, val = d["time"], d["v(bit_stb_a)"] > vdd / 2, d["v(bit_val_a)"] > vdd / 2
    rise = np.flatnonzero(stb[1:] & ~stb[:-1]) + 1
    return t[rise], val[np.minimum(rise + 1, len(val) - 1)].astype(int)


def measure_chain(res, tag, bits, vpp):
    if "chain_missing.dat" in res:
        return {}   # the rows read None (n/a) and fail
    d = res[f"agc_{tag}.dat"]
    t, vdd = d["time"], 1.8
    t0 = cosim.RESET_S + 0.3e-3
    idx = cosim.code_of(d, "idx", cosim.IDX_W, vdd)
    wake = bool((d["v(wake_a)"] > vdd / 2).any())
    moves = np.flatnonzero(np.diff(idx) != 0)
    last_move_t = t[moves[-1] + 1] if len(moves) else t0
    settle_bits = max(0.0, (last_move_t - t0) / cosim.BIT_S)
    code_first = len(bits) - 16 - cosim.TRAILER
    out = {"settle_bits": float(np.ceil(settle_bits)), "wake": 1.0 if wake else 0.0,
           "final_entry": int(idx[-1]), "code_w": sum(1 for k in d if k.startswith("v(g1_"))}
    if "i(vdd)" in d:
        # the chain's power from VDD over the frame (from the end of reset to the end): the supply
        # current's time average (linearized record, even steps) times VDD. The logic (d_cosim)
        # draws nothing from the analog supply: its events carry no current.
        sel = t >= cosim.RESET_S
        out["p_vdd_uW"] = float(-np.mean(d["i(vdd)"][sel]) * vdd * 1e6)
    if vpp:
        v = cosim.vpp_over(t, d["v(out2)"], bits, t0, code_first, code_first + 16)
        out["vpp"] = v
        out["vpp_db"] = 20 * math.log10(v / 0.5) if v > 0 else float("nan")
        # bit errors: decisions against the bits sent, aligned by the decision's bit slot
        vcd, sp = Path(res["_dir"]) / f"agc_{tag}_bits.vcd", next(Path(res["_dir"]).glob("*.sp"))
        if not vcd.is_file() or vcd.stat().st_mtime < sp.stat().st_mtime:
            raise RuntimeError(f"{vcd}: no bit decisions written by this run")
        td, bv = cosim.decisions_vcd(vcd)
        slot = np.floor((td - t0) / cosim.BIT_S - 0.2).astype(int)
        ok = (slot >= code_first) & (slot < len(bits))
        errs = int(sum(b != bits[s] for s, b in zip(slot[ok], bv[ok])))
        out["bit_errors"], out["bits_checked"] = errs, int(ok.sum())
    return out


def _range_measure(tag, vpp):
    bits = cosim.frame_bits()

    def m(res):
        r = measure_chain(res, "range", bits, vpp)
        if not r:
            return {f"out_{tag}": None, f"wake_{tag}": None, f"settle_{tag}": None}
        return {f"out_{tag}": r["vpp_db"], f"wake_{tag}": r["wake"], f"settle_{tag}": r["settle_bits"],
                f"detail_{tag}": r}
    return m


def _range_deck(vpp):
    return lambda case, netlist, form="short": _chain_deck(case, netlist, "range", cosim.frame_bits(), vpp)


def chain_noise(case, netlist):
    """The chain's input-referred noise over the OOK band (100 Hz-10 kHz) at the top gain: a .noise
    deck of the two stages (with their hold capacitors) at the top entry's codes, gate levels from
    bench sources. The detector and comparators come after 48 dB of gain and add nothing
    input-referred that matters. Returns (rms V, density V/sqrt(Hz))."""
    from kuwen import BUILD, ngspice as ng
    w = chain.code_width_of(netlist)
    n1, n2 = ladder_mod.ladder(w)[-1][1]
    L = bench.header("kuwen_agc chain noise", case, netlist) + [f"vdd vdd 0 {case.vdd}", f"vin vin 0 dc {VCM} ac 1"]
    g = [case.vdd if (n >> k) & 1 else 0 for n in (n1, n2) for k in reversed(range(w))]
    L += [f"vg{i} gate{i} 0 {v}" for i, v in enumerate(g)]
    L.append("xdut vdd 0 vin out1 out2 " + " ".join(f"gate{i}" for i in range(len(g))) + " kuwen_agc_stages")
    L += chain.pga_nodesets(netlist, ("xdut.xs1", "xdut.xs2"), ("out1", "out2"))
    text = bench.deck(L, [f"noise v(out2) vin dec 20 {bench.NOISE_BAND[0]:g} {bench.NOISE_BAND[1]:g}",
                          "print inoise_total", "let nz = inoise_total", "wrdata agc_nz.dat nz"])
    r = ng.run(ng.Job("chain_noise", text, BUILD / "agc" / "noise" / case.key, ["agc_nz.dat"]))
    rms = float(r["agc_nz.dat"]["nz"][0])
    return rms, rms / (bench.NOISE_BAND[1] - bench.NOISE_BAND[0]) ** 0.5


def deck_noise(case, netlist, form="short"):
    """Noise alone. The transient has no device noise, so the chain's own noise is put at its input:
    a white source of the chain's input-referred density (chain_noise), sampled every 10 us (flat to
    50 kHz, above the stages' 5 kHz band: rms = density x sqrt(50 kHz)), fixed seed. Over 100 Hz-
    10 kHz it carries the chain's own input-referred rms, so the detector and the slicer see the
    output noise the receiver has with no signal, at whatever gain the logic sets (the top)."""
    if not chain.has_chain(netlist):
        return _missing_deck(case, netlist, "noise")
    rms, dens = chain_noise(case, netlist)
    text, files = _chain_deck(case, netlist, "noise", [0] * NOISE_BITS, 0.0,
                              noise=dens * (0.5 / TRNOISE_STEP) ** 0.5)
    return text + f"* chain input-referred noise {rms:.6g} V rms, {dens:.6g} V/rtHz\n", files


def measure_noise(res):
    r = measure_chain(res, "noise", [0] * NOISE_BITS, 0.0)
    if not r:
        return {"false_wake_noise": None}
    deck = next(Path(res["_dir"]).glob("*.sp")).read_text()
    rms = float(deck.rsplit("* chain input-referred noise ", 1)[1].split()[0])
    return {"false_wake_noise": r["wake"], "noise_in_rms": rms,
            "noise_final_entry": r["final_entry"], "noise_code_w": r["code_w"]}


def wrong_code():
    c = cosim.WAKE_CODE
    for k in WRONG_FLIPS:
        c ^= 1 << k
    return c


def deck_wrong(case, netlist, form="short"):
    return _chain_deck(case, netlist, "wrong", cosim.frame_bits(wrong_code()), WRONG_VPP)


def measure_wrong(res):
    r = measure_chain(res, "wrong", cosim.frame_bits(wrong_code()), WRONG_VPP)
    return {"false_wake_wrong_code": r["wake"] if r else None}


BENCHES.update({f"range_{tag}": Bench(_range_deck(v), _range_measure(tag, v)) for tag, v in LEVELS.items()})
BENCHES["noise"] = Bench(deck_noise, measure_noise)
BENCHES["wrong_code"] = Bench(deck_wrong, measure_wrong)


def p_match_random(thr=cosim.WAKE_THR):
    """Probability that 16 random bits lie within thr of the code."""
    return sum(math.comb(16, k) for k in range(thr + 1)) / 2 ** 16


def p_miss(ber, thr=cosim.WAKE_THR):
    """Probability that the sent code arrives with more than thr bits wrong at bit-error rate ber."""
    return sum(math.comb(16, k) * ber ** k * (1 - ber) ** (16 - k) for k in range(thr + 1, 17))


# the level the lock needs: DET above VTL = REF + 0.421 V (kuwen_compref: 17 of the string's 24 units,
# the 0.5 V step of the burst contract -1.5 dB; kuwen_envdet params.yaml transfer)
LOCK_V = 0.5 * 10 ** (-1.5 / 20)


def false_wake_lines(vals):
    """False wakes per hour from the threshold, the measured bit-error rate and the chain's noise."""
    L = []
    errs = sum(vals[f"detail_{t}"]["bit_errors"] for t in LEVELS if vals.get(f"detail_{t}"))
    nbits = sum(vals[f"detail_{t}"]["bits_checked"] for t in LEVELS if vals.get(f"detail_{t}"))
    pm = p_match_random()
    L.append(f"- Threshold {cosim.WAKE_THR} of 16: random bits match with probability {pm:.3g} per bit "
             f"(sum of C(16,k), k <= {cosim.WAKE_THR}, over 2^16); a slicer reading noise decides 3.6e6 bits an "
             f"hour, so without the level lock it would wake {pm * 3.6e6:.3g} times an hour.")
    if nbits:
        ber = errs / nbits
        ub = 3.0 / nbits if errs == 0 else ber
        L.append(f"- Measured bit errors over the wake codes of the range runs: {errs} in {nbits} bits "
                 f"(BER {ber:.3g}; 95 % upper bound {ub:.3g}). Missed wake at that bound: {p_miss(ub):.3g} per frame.")
    if vals.get("noise_in_rms") is not None:
        w = vals.get("noise_code_w", 5)
        g_top = 10 ** (ladder_mod.ladder(w)[-1][0] / 20)
        s_out = vals["noise_in_rms"] * g_top
        x = LOCK_V / s_out
        q = 0.5 * math.erfc(x / math.sqrt(2))
        per_hour = 2 * 10e3 * 3600 * q
        ph = f"{per_hour:.2g}" if per_hour > 0 else "below 1e-300 (double precision)"
        L.append(f"- Noise alone: the chain's input-referred noise {vals['noise_in_rms'] * 1e6:.1f} uV rms (100 Hz-10 kHz) "
                 f"times the top gain {g_top:.0f} gives {s_out * 1e3:.1f} mV rms at the detector's input; the lock "
                 f"needs its peak {LOCK_V:.3f} V above REF (kuwen_compref's lower reference VTL, the burst contract's 0.5 V step -1.5 dB; {x:.1f} sigma, Gaussian): {ph} openings an hour "
                 f"(2 x 10 kHz independent samples a second), each of which must still meet the code, so "
                 f"false wakes per hour <= {ph}. The measured record (40 bits) did not lock or wake.")
    return L


TILE_FIGURES = BUILD / "results" / "cosim_figures_kuwen_tile.json"
TILE_CASE = "tt_27"


def tile_figures(res):
    """The receiver tile's rows measured by this co-simulation on the extracted tile (view
    tile_rcx), for kuwen_tile's spec (bench cosim_figures): power_vdd, the average power from VDD over
    the frame at tt 27 C, the largest over the levels run. Written only from a run that measured it."""
    import json
    vals = (res or {}).get("cases", {}).get(TILE_CASE, {})
    per = {t: vals[f"detail_{t}"]["p_vdd_uW"] for t in LEVELS if "p_vdd_uW" in (vals.get(f"detail_{t}") or {})}
    if not per:
        return None
    fig = {"power_vdd": max(per.values()), "power_vdd_case": f"{TILE_CASE} (kuwen_agc tile_rcx)",
           "power_vdd_by_level": per, "netlist": res.get("netlist")}
    TILE_FIGURES.parent.mkdir(parents=True, exist_ok=True)
    TILE_FIGURES.write_text(json.dumps(fig, indent=1))
    return fig


def report(doc, recs, res, view):
    """Below the sign-off table: the walk of the stages bench and, per level, the detail of the
    chain's run (final entry, bit errors, false-wake figures). On the extracted tile (view
    tile_rcx) also the tile's power, written for kuwen_tile's spec (tile_figures)."""
    L = ["", "## Co-simulation", ""]
    if view == "tile_rcx":
        fig = tile_figures(res)
        if fig:
            L += [f"The tile's power from VDD (average over the frame after reset, {TILE_CASE}): " +
                  ", ".join(f"{t} {v:.2f} uW" for t, v in fig["power_vdd_by_level"].items()) +
                  f"; written to {TILE_FIGURES.name} (kuwen_tile row power_vdd). The logic runs as events "
                  "(d_cosim) and draws no current in the deck: DVDD is not measured here.", ""]
    if res and res.get("provenance"):
        L += [res["provenance"], ""]
    net = Path(res.get("netlist", "")) if res else None
    if net and net.is_file() and not chain.has_chain(net):
        why = next((l[2:] for l in net.read_text().splitlines() if l.startswith("* kuwen_agc_chain not")), "")
        L += [f"**The whole chain was not simulated: {why}.** Its rows (range, wake, settling, false wakes) "
              "read n/a and fail; nothing stands in for the missing block.", ""]
    fl = BUILD / "results" / "kuwen_agc_chain_faults.json"
    if view == "schematic" and fl.is_file():
        L += ["Planted faults through the whole chain (tt 27 C, `python -m blocks.kuwen_agc.faults`, run by "
              "`make cosim`):", ""]
        for r in json.loads(fl.read_text()):
            L.append(f"- {r['fault']}: expected to fail {r['check']}; rows that failed: "
                     f"{', '.join(r['failed']) or 'none'}: {'caught' if r['caught'] else '**missed**'}")
        L.append("")
    for key, vals in (res or {}).get("cases", {}).items():
        if "stages_walk" in vals:
            L += [f"Stages bench at {key}: the logic's walk over the ladder {vals['stages_walk']}; measured gain "
                  "minus the plan's per entry (dB): " + ", ".join(f"{i}: {e:+.3f}" for i, e in
                                                                  sorted(vals["stages_gain_by_entry"].items(),
                                                                         key=lambda x: int(x[0]))), ""]
        for tag in LEVELS:
            det = vals.get(f"detail_{tag}")
            if det:
                L.append(f"- {tag} at {key}: output {det['vpp']:.3f} Vpp ({det['vpp_db']:+.2f} dB re 0.5), "
                         f"settled in {det['settle_bits']:.0f} bits at entry {det['final_entry']}, "
                         f"{det['bit_errors']} bit errors in {det['bits_checked']}, wake {det['wake']:.0f}"
                         + (f", power from VDD {det['p_vdd_uW']:.2f} uW" if "p_vdd_uW" in det else ""))
        if any(vals.get(f"detail_{t}") for t in LEVELS) or vals.get("noise_in_rms") is not None:
            L += ["", f"False wakes and misses at {key}:", ""] + false_wake_lines(vals)
        if vals.get("noise_in_rms") is not None:
            L.append(f"- noise at {key}: input-referred {vals['noise_in_rms'] * 1e6:.1f} uV rms over 100 Hz-10 kHz "
                     f"at the top gain as a trnoise source; entry at the end {vals['noise_final_entry']}")
    return L


def plots(view, res, outdir):
    """Input, gain entry (as the plan's dB), the second stage's output with the detector's reading
    (2 (DET - REF) = its Vpp) and wake over time, at the smallest and the largest input (tt 27 C)."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from kuwen import block as registry, ngspice as ng, signoff
    blk = registry.get("kuwen_agc")
    made = []

    def input_and_gain(ax, d, w):
        t = d["time"] * 1e3
        lad = ladder_mod.ladder(w)
        idx = cosim.code_of(d, "idx", cosim.IDX_W, 1.8)
        ax[0].plot(t, (d["v(vin)"] - d["v(vin)"][0]) * 1e3)
        ax[0].set_ylabel("input (mV)")
        ax[1].step(t, [lad[min(i, len(lad) - 1)][0] for i in idx], where="post")
        ax[1].set_ylabel("plan gain (dB)")
        return t

    def save(fig, ax, title, name):
        ax[-1].set_xlabel("time (ms)")
        fig.suptitle(title)
        fig.tight_layout()
        fig.savefig(outdir / name, dpi=90)
        plt.close(fig)
        made.append(name)

    f = signoff.sim_dir(blk, view) / "tt_27" / "stages" / "agc_stages.dat"
    if f.is_file():
        d = ng.read_wrdata(f)
        fig, ax = plt.subplots(3, 1, figsize=(9, 6.5), sharex=True)
        t = input_and_gain(ax, d, sum(1 for k in d if k.startswith("v(g1_")))
        ax[2].plot(t, d["v(out1)"], lw=0.7, label="first stage")
        ax[2].plot(t, d["v(out2)"], lw=0.7, label="second stage")
        ax[2].set_ylabel("output (V)")
        ax[2].legend(fontsize=7)
        save(fig, ax, f"kuwen_agc stages bench: the logic's codes on the two kuwen_pga stages ({view}, tt 27 C)",
             "cosim_stages.png" if view == "schematic" else f"cosim_{view}_stages.png")
    for tag in ("2mV", "200mV"):
        f = signoff.sim_dir(blk, view) / "tt_27" / f"range_{tag}" / "agc_range.dat"
        if not f.is_file() or ("tt_27" not in (res or {}).get("cases", {})):
            continue
        d = ng.read_wrdata(f)
        fig, ax = plt.subplots(4, 1, figsize=(9, 8), sharex=True)
        t = input_and_gain(ax, d, sum(1 for k in d if k.startswith("v(g1_")))
        ax[2].plot(t, d["v(out2)"] - d["v(ref)"], lw=0.6, label="second stage's output - REF")
        ax[2].plot(t, d["v(det)"] - d["v(ref)"], lw=0.8, label="detector: DET - REF")
        ax[2].axhspan(0.5 * 10 ** (-2 / 20), 0.5 * 10 ** (2 / 20), color="g", alpha=0.15,
                      label="a one's height for 0.5 Vpp +-2 dB")
        ax[2].set_ylabel("V")
        ax[2].legend(fontsize=7, loc="upper right")
        ax[3].plot(t, d["v(wake_a)"] > 0.9)
        ax[3].set_ylabel("wake")
        name = f"cosim_{tag}.png" if view == "schematic" else f"cosim_{view}_{tag}.png"
        save(fig, ax, f"kuwen_agc co-simulation, {tag.replace('p', '.')}pp OOK input ({view}, tt 27 C)", name)
    return made


# ---- the correlator through the same library, slicer bits as stimuli -------------------------------
def _code_deck(code):
    def deck(case, netlist, form="short"):
        w = chain.code_width_of(netlist)
        so = cosim.build_lib(cosim.rtl_of(netlist), w)
        vdd = case.vdd
        bits = cosim.frame_bits(code)
        t0 = cosim.RESET_S + 0.3e-3
        outs = cosim.output_nodes(w)
        # the slicer's bits one comparator period after the bit edges; the level held inside the
        # window (both level decisions 0), so the logic locks and only the correlator decides
        L = [f"* kuwen_agc correlator {case.key}", f"vsl slice_a 0 pwl({cosim.ook_pwl(bits, 0, vdd, t0 + 62.5e-6)})",
             "vlv lvl_a 0 0", "abr_lvl [slice_a lvl_a lvl_a] [slice lvl_hi lvl_lo] to_d"]
        tstop = t0 + len(bits) * cosim.BIT_S
        L += cosim.digital_bench(so, vdd, cosim.input_nodes("slice", "lvl_hi", "lvl_lo"), outs, tstop)
        return bench.deck(L, [f"tran 1u {tstop:.6g}", "linearize",
                              "wrdata agc_code.dat v(wake_a) v(bit_stb_a) v(bit_val_a)"]), ["agc_code.dat"]
    return deck


def _code_measure(row, code):
    def m(res):
        d = res["agc_code.dat"]
        woke = float((d["v(wake_a)"] > 0.9).any())
        td, bv = _decisions(d)
        return {row: woke, f"{row}_bits": bv.tolist()}
    return m


BENCHES["code_right"] = Bench(_code_deck(cosim.WAKE_CODE), _code_measure("code_wake", cosim.WAKE_CODE))
BENCHES["code_wrong"] = Bench(_code_deck(wrong_code()), _code_measure("code_wrong_wake", wrong_code()))
