"""Verilog-A model of kuwen_amp, fitted to the extracted amplifier's measured records.

Source of every parameter: the sign-off engine's results of the extracted amplifier
(build/results/rcx_kuwen_amp_ci.json written by `make postlayout`, or the CI's tt run
rcx_ci_kuwen_amp_tt.json), per case: supply current, open-loop gain, GBW and phase margin into the
20 pF load, slew up and down, output swing ends, input noise at 10 kHz (all with pin CMFULL high,
the op-amp alone with its full Miller capacitor), and with CMFULL low (one Cm square, the loop
inside kuwen_pga): the stage loop's crossover and the settling at the gain codes. The fit:

1. closed form: two-stage Miller model (views/veriloga/kuwen_amp_va.va) whose open-loop response
   into CL = the spec's load is solved for gm1, gm2 and R1 so that its DC gain, unity-gain
   frequency and phase there are the records' (least squares on the exact transfer function);
   i1_up/dn = slew x Cm; the swing edges from the swing ends; iq = supply current - IBIAS;
   cm_lo, the Miller capacitance CMFULL low selects, from the stage loop's crossover against the
   unity-gain GBW (crossover = beta gm1 / 2 pi cm_lo, beta = Cf / (Cf + bank) of the bench).
2. then the same benches as the cell's (ac, swing, step of blocks/kuwen_amp/benches.py) run on the
   compiled model, and each figure's own parameter is corrected by the ratio of record to model
   (GBW -> gm1, phase margin -> gm2, gain -> R1, slew -> i1, swing -> edges, stage loop
   crossover -> cm_lo, stage loop phase margin -> c1: with Cm small against node x's capacitance
   the output pole moves down), four times. The settling at the codes is not fitted: it follows
   from the stage loop's crossover and margin, and is held within 10 % beside the fitted figures.
   cin stays 0: the benches cannot tell the feedback factor it lowers from cm_lo.

When the amplifier changes (its Cm, its sizes), `make postlayout` and `make views` move the model
with it: nothing here holds a figure of the amplifier.
"""
import json
import math
import time
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kuwen import BUILD, ROOT, block as registry, cases as cs, signoff, write_atomic
from kuwen.bench import NOISE_BAND
from kuwen.views import veriloga

CELL = "kuwen_amp"
MODULE = "kuwen_amp_va"
VA_DIR = ROOT / "views" / "veriloga"
VA = VA_DIR / f"{MODULE}.va"
CARDS = VA_DIR / f"{MODULE}.cards.spice"
TEMPLATE = Path(__file__).with_name(f"{MODULE}.va.in")
WORK = BUILD / "views" / "veriloga"
RESULTS = BUILD / "results"
SOURCES = ("rcx_kuwen_amp_ci", "rcx_kuwen_amp", "rcx_ci_kuwen_amp_tt")  # make postlayout, CI tt
BENCHES = ("ac", "swing", "step")
CM = 2e-12          # model's internal Miller capacitance: a scale only (gm1, i1 follow it)
C1_OVER_CM = 0.1    # internal node capacitance against Cm
A2 = 100.0          # second-stage gain gm2 * ro
V_S = 0.03          # V, width of the output's gain roll-off at each rail
# figures the model is fitted to and compared on, with the parameter each one moves
FIGURES = ("supply_current", "open_loop_gain", "gbw", "phase_margin", "slew_up", "slew_down",
           "output_swing_low", "output_swing_high", "input_noise_10k", "input_noise_band",
           "stage_loop_crossover", "phase_margin_stage")
# figures the model is not fitted to, printed beside (how far the model carries beyond its fit)
UNFITTED = ("loop_gain_pm", "settling_1pct")
# figures held within 10 % of the records: the fitted ones and the settling that follows from them
HELD = FIGURES + ("settling_1pct",)
PARAM_ORDER = ("ib_nom", "vb_nom", "iq", "gm1", "r1", "c1", "cm", "cm_lo", "gm2", "ro", "i1_up", "i1_dn",
               "v_lo", "dv_hi", "v_s", "vn_w", "fc_n", "cin")

# ------------------------------------------------------------------------- records
def records(source: str | None = None) -> tuple:
    """(name, {case key: figures}) of the extracted amplifier's results on disk."""
    for name in ([source] if source else SOURCES):
        f = RESULTS / f"{name}.json"
        if f.is_file():
            res = json.loads(f.read_text())
            cases = {k: v for k, v in res["cases"].items() if all(x in v for x in FIGURES)}
            if cases:
                return name, cases
    raise FileNotFoundError(f"no extracted kuwen_amp results in {RESULTS} ({', '.join(SOURCES)}): "
                            "run `make postlayout` (or `make -C blocks/kuwen_amp pex postlayout`) first")

def case_of(key: str) -> cs.Case:
    return cs.parse(key)[0]

def worst_case(cases: dict) -> str:
    """The extracted case with the least phase margin (the stability corner)."""
    return min(cases, key=lambda k: cases[k]["phase_margin"])

# ------------------------------------------------------------------------- closed-form fit
def open_loop(p, f, cl):
    """The model's small-signal open-loop gain into cl at frequencies f (its node equations)."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    ym = s * p["cm"] / (1 + s * p["cm"] / p["gm2"])
    g1, go = 1 / p["r1"], 1 / p["ro"]
    return p["gm1"] * (p["gm2"] - ym) / ((go + s * cl + ym) * (g1 + s * p["c1"] + ym) + ym * (p["gm2"] - ym))

def response(p, cl):
    f = np.logspace(-1, 9, 4000)
    a = open_loop(p, f, cl)
    db = 20 * np.log10(np.abs(a))
    ph = np.unwrap(np.angle(a)) * 180 / np.pi
    i = np.where(db < 0)[0]
    if not len(i):
        return db[0], float("nan"), float("nan")
    j = i[0]
    fu = 10 ** np.interp(0, [db[j], db[j - 1]], [np.log10(f[j]), np.log10(f[j - 1])])
    pm = 180 + np.interp(np.log10(fu), np.log10(f), ph)
    return db[0], fu, pm

def fit(fig: dict, cl: float, ibias: float, vdd: float) -> dict:
    a0, gbw, pm = fig["open_loop_gain"], fig["gbw"] * 1e3, fig["phase_margin"]

    def params(x):
        gm1, gm2, r1 = np.exp(x)
        return {"gm1": gm1, "gm2": gm2, "r1": r1, "ro": A2 / gm2, "cm": CM, "c1": C1_OVER_CM * CM}

    def err(x):
        d, fu, m = response(params(x), cl)
        if not math.isfinite(fu):
            return [d - a0, 10.0, 10.0]
        return [(d - a0) / 1.0, math.log(fu / gbw) * 10, (m - pm) / 1.0]

    gm1 = 2 * math.pi * gbw * CM
    gm2 = 2 * math.pi * gbw * cl * math.tan(math.radians(min(pm, 85)))
    r1 = 10 ** (a0 / 20) / (gm1 * A2)
    sol = least_squares(err, np.log([gm1, gm2, r1]), x_scale=1.0)
    p = params(sol.x)
    vs = V_S
    from blocks.kuwen_amp import benches as amp_benches
    beta = amp_benches.CF_UNITS / (amp_benches.CF_UNITS + amp_benches.BANK_UNITS)
    p.update(cm_lo=CM * beta * fig["gbw"] / fig["stage_loop_crossover"], ib_nom=ibias, vb_nom=0.6, iq=(fig["supply_current"] * 1e-6 - ibias),
             i1_up=fig["slew_up"] * 1e6 * CM, i1_dn=fig["slew_down"] * 1e6 * CM,
             v_lo=fig["output_swing_low"] + vs * math.log(9),
             dv_hi=vdd - (fig["output_swing_high"] - vs * math.log(9)), v_s=vs,
             cin=0.0, **flicker(fig["input_noise_10k"] * 1e-9, fig["input_noise_band"] * 1e-6))
    return p

def flicker(vn_10k, v_band):
    """White density and 1/f corner of vn^2 = vw^2 (1 + fc/f) from the density at 10 kHz and the
    rms over the OOK band (the two noise figures of the ac bench)."""
    f1, f2 = NOISE_BAND
    b = (v_band ** 2 - vn_10k ** 2 * (f2 - f1)) / (math.log(f2 / f1) - (f2 - f1) / 1e4)
    b = max(b, 0.0)
    a = max(vn_10k ** 2 - b / 1e4, 1e-3 * vn_10k ** 2)
    return {"vn_w": math.sqrt(a), "fc_n": b / a}

# ------------------------------------------------------------------------- files
PINS = "VDD VSS INP INN OUT IBIAS CMFULL"
DOC = {"ib_nom": "A, bias current the records were measured at", "vb_nom": "V, IBIAS pin at ib_nom",
       "iq": "A, supply current without IBIAS", "gm1": "S, first-stage transconductance",
       "r1": "ohm, first-stage output resistance", "c1": "F, node x to VSS", "cm": "F, Miller capacitance, CMFULL high (scale)",
       "cm_lo": "F, Miller capacitance, CMFULL low",
       "gm2": "S, output transconductance", "ro": "ohm, output resistance",
       "i1_up": "A, first-stage current limit, output rising", "i1_dn": "A, same, output falling",
       "v_lo": "V, low output edge (gain halved)", "dv_hi": "V, high output edge below VDD (gain halved)",
       "v_s": "V, width of the edges", "vn_w": "V/rtHz, input-referred white noise",
       "fc_n": "Hz, 1/f noise corner", "cin": "F, each input to VSS (0 in the fit: folded into cm_lo)"}

def write_sources(fits: dict, typical: str, source: str) -> list:
    """The Verilog-A source (defaults: the typical case's fit) and one model card per case."""
    return veriloga.write_sources(TEMPLATE, VA, CARDS, MODULE, fits, typical, source, PARAM_ORDER, DOC, PINS,
                                  "kuwen/views/amp_model.py")

def compile_osdi(va: Path | None = None, out_dir: Path | None = None) -> Path:
    return veriloga.compile_osdi(va or VA, out_dir or WORK)

def model_netlist(card: str, osdi: Path, cards: Path | None = None, out_dir: Path | None = None) -> Path:
    """A `kuwen_amp` subcircuit made of the model, for the cell's own benches."""
    return veriloga.model_netlist(CELL, PINS, card, osdi, cards or CARDS, out_dir or WORK)

def run_models(keys, cards: Path, osdi: Path, view: str, benches=BENCHES) -> dict:
    """The cell's own benches on the model, each case with its own card, all decks in one pool
    (kuwen.ngspice.run_all, KUWEN_JOBS at a time): {case: figures}."""
    from kuwen import ngspice as ng
    blk = registry.get(CELL)
    jobs, owner = [], []
    for key in keys:
        net = model_netlist(f"{MODULE}_{key}", osdi, cards)
        for b in benches:
            text, files = blk.benches[b].deck(case_of(key), net.resolve(), "short")
            jobs.append(ng.Job(b, text, signoff.sim_dir(blk, view) / key / b, files))
            owner.append((key, b))
    out = {k: {} for k in keys}
    for (key, b), r in zip(owner, ng.run_all(jobs, progress=f"{CELL} {view}")):
        out[key].update(blk.benches[b].measure(r))
        out[key].setdefault("_wall", {})[b] = r["_wall"]
    return out

# ------------------------------------------------------------------------- refinement
MOVES = {"gbw": ("gm1", 1.0), "open_loop_gain": ("r1", None), "slew_up": ("i1_up", 1.0),
         "slew_down": ("i1_dn", 1.0), "supply_current": ("iq", None)}

def refine(fits: dict, cases: dict, rounds: int = 2) -> dict:
    """Correct each parameter by its figure's ratio of record to model, on the model's own benches."""
    tmp_cards = WORK / "refine.cards.spice"
    osdi = compile_osdi()
    for _ in range(rounds):
        write_atomic(tmp_cards, "\n".join(veriloga.card(f"{MODULE}_{k}", MODULE, fits[k], PARAM_ORDER)
                                          for k in fits) + "\n")
        runs = run_models(list(fits), tmp_cards, osdi, "model_fit")
        for key, p in fits.items():
            got, want = runs[key], cases[key]
            p["gm1"] *= want["gbw"] / got["gbw"]
            # CMFULL low: the stage loop's crossover is beta gm1 / 2 pi cm_lo
            p["cm_lo"] *= (got["stage_loop_crossover"] / want["stage_loop_crossover"]) * (want["gbw"] / got["gbw"])
            p["r1"] *= 10 ** ((want["open_loop_gain"] - got["open_loop_gain"]) / 20)
            p["i1_up"] *= want["slew_up"] / got["slew_up"]
            p["i1_dn"] *= want["slew_down"] / got["slew_down"]
            p["iq"] += (want["supply_current"] - got["supply_current"]) * 1e-6
            # phase margin: the output pole gm2/CL against the crossover; 1 deg ~ a few % of gm2
            p["gm2"] *= math.exp((want["phase_margin"] - got["phase_margin"]) / 30.0)
            p["ro"] = A2 / p["gm2"]
            # CMFULL low: with Cm no longer large against node x's own capacitance the output pole
            # falls to about gm2/CL x cm_lo / (cm_lo + c1): c1 sets the stage loop's phase margin
            p["c1"] *= math.exp((got["phase_margin_stage"] - want["phase_margin_stage"]) / 20.0)
            p["vn_w"] *= want["input_noise_10k"] / got["input_noise_10k"]
            p["fc_n"] *= (want["input_noise_band"] / got["input_noise_band"]) ** 2
            p["v_lo"] += want["output_swing_low"] - got["output_swing_low"]
            p["dv_hi"] -= want["output_swing_high"] - got["output_swing_high"]
    return fits

def derive(source: str | None = None, refine_rounds: int = 4, only: list | None = None) -> dict:
    """Fit every extracted case on disk (or `only` those), write the sources; {case: params}."""
    src, cases = records(source)
    if only:
        cases = {k: v for k, v in cases.items() if k in only}
    blk = registry.get(CELL)
    doc = blk.spec()
    cond = doc.get("conditions", {})
    from blocks.kuwen_amp import design
    ibias = design.DEFAULT.ibias
    fits = {k: fit(v, cond.get("cl_pF", 20) * 1e-12, ibias, case_of(k).vdd) for k, v in cases.items()}
    typical = "tt_27" if "tt_27" in fits else sorted(fits)[0]
    write_sources(fits, typical, src)
    if refine_rounds:
        fits = refine(fits, cases, rounds=refine_rounds)
        write_sources(fits, typical, src)
    return {"source": src, "cases": cases, "fits": fits, "typical": typical}

# ------------------------------------------------------------------------- comparison
def compare(keys=None, extracted: dict | None = None) -> dict:
    """The same benches (ac, swing, step) on the compiled model at each case, beside the extracted
    amplifier's records: {case: {figure: (extracted, model, error %)}}."""
    src, cases = records() if extracted is None else ("given", extracted)
    keys = keys or list(cases)
    osdi = compile_osdi()
    runs = run_models(keys, CARDS, osdi, "model")
    return {key: {f: (cases[key][f], runs[key][f], 100 * (runs[key][f] / cases[key][f] - 1))
                  for f in FIGURES + UNFITTED if f in cases[key]} for key in keys}

def table(cmp: dict) -> str:
    L = ["| case | figure | extracted | model | model - extracted | fitted |", "|---|---|---|---|---|---|"]
    for key, rows in cmp.items():
        for f, (x, m, e) in rows.items():
            L.append(f"| {key} | {f} | {x:.4g} | {m:.4g} | {e:+.1f} % | {'yes' if f in FIGURES else ('no, held' if f in HELD else 'no')} |")
    return "\n".join(L)

def speedup(key: str = "tt_27", bench: str = "thd", extracted: Path | None = None) -> dict:
    """One bench (default the THD transient: 8 ms of a 1 kHz sine through the top gain code) on the
    extracted netlist and on the model, both decks in one run of the pool: each deck's own wall
    time, and the bench's figures from both."""
    from kuwen import ngspice as ng
    blk = registry.get(CELL)
    extracted = extracted or BUILD / "pex" / f"{CELL}.rcx.spice"
    model = model_netlist(f"{MODULE}_{key}", compile_osdi())
    jobs = []
    for tag, net in (("extracted", extracted), ("model", model)):
        text, files = blk.benches[bench].deck(case_of(key), Path(net).resolve(), "short")
        jobs.append(ng.Job(bench, text, signoff.sim_dir(blk, "speedup") / key / bench / tag, files))
    t0 = time.time()
    res = ng.run_all(jobs, progress=f"{CELL} {bench}: extracted and model")
    out = {"bench": bench, "case": key, "run_wall": time.time() - t0}
    for tag, r in zip(("extracted", "model"), res):
        out[tag] = {"wall": r["_wall"], "figures": blk.benches[bench].measure(r)}
    out["speedup"] = out["extracted"]["wall"] / out["model"]["wall"]
    return out
