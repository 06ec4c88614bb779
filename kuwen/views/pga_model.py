"""Verilog-A model of the gain stage kuwen_pga, for fast system simulation (the AGC loop, the
receiver chain), fitted to the gain stage's records by code.

Source: the sign-off engine's results of the gain stage (extracted first: build/results/
rcx_kuwen_pga_ci.json from `make postlayout`, the CI's rcx_ci_kuwen_pga_tt.json; else the
schematic's from `make check` or `make sim`), per case: gain per code at 1 kHz, the band's corners,
output DC level, supply current; the output's swing ends are the extracted amplifier's (the stage's
output is the amplifier's, kuwen.views.amp_model's records). The fit, all in closed form:
gain = g_unit n + g_off (g_off: a fixed coupling of VIN into the summing node, the bank's wiring,
at every code), least squares of the relative gain error over the codes; f_hp = the highest high-pass corner of the codes;
f_lp = the lowest low-pass corner of the codes. The stage keeps every unit of its 6-bit bank on the
summing node at every code (the deselected plates on VCM), so its feedback factor, and with it the
closed loop's low-pass corner, is the same at every code: one f_lp for all.

The check (`compare`) runs the gain stage's own ac bench (blocks/kuwen_pga/benches.py) on the
model and prints the figures beside the records.
"""
import json
import re

import numpy as np
from pathlib import Path

from kuwen import BUILD, ROOT, block as registry, cases as cs
from kuwen.views import amp_model, veriloga

CELL = "kuwen_pga"
MODULE = "kuwen_pga_va"
VA_DIR = ROOT / "views" / "veriloga"
VA = VA_DIR / f"{MODULE}.va"
CARDS = VA_DIR / f"{MODULE}.cards.spice"
TEMPLATE = amp_model.TEMPLATE.with_name(f"{MODULE}.va.in")
WORK = BUILD / "views" / "veriloga"
SOURCES = ("rcx_kuwen_pga_ci", "rcx_ci_kuwen_pga_tt", "schematic_kuwen_pga_ci", "schematic_kuwen_pga_tt")
FIGURES = ("gain_error", "hp_corner", "lp_corner", "output_dc", "supply_current")
R_OUT = 1e3          # ohm: the model's output resistance (a behavioural output, not a fitted figure)
PINS = "VDD VSS VIN OUT G0 G1 G2 G3 G4 G5"
PARAM_ORDER = ("g_unit", "g_off", "f_hp", "f_lp", "vout_dc", "v_lo", "dv_hi", "iq", "r_out")
DOC = {"g_unit": "gain per code step (n/2 nominally: 0.5)", "g_off": "gain at every code from VIN's fixed coupling",
       "f_hp": "Hz, high-pass corner",
       "f_lp": "Hz, closed-loop low-pass corner (every code)",
       "vout_dc": "V, output DC level", "v_lo": "V, low swing end", "dv_hi": "V, high swing end below VDD",
       "iq": "A, supply current", "r_out": "ohm, output resistance"}


def records(source=None):
    for name in ([source] if source else SOURCES):
        f = BUILD / "results" / f"{name}.json"
        if f.is_file():
            res = json.loads(f.read_text())
            cases = {k: v for k, v in res["cases"].items() if "gain_by_code" in v and "lp_corner" in v}
            if cases:
                return name, cases
    raise FileNotFoundError(f"no kuwen_pga results with its ac bench in build/results ({', '.join(SOURCES)}): "
                            "run `make -C blocks/kuwen_pga postlayout` (or check / sim) first")


def fit(fig: dict, swing: dict, vdd: float) -> dict:
    g = {int(n): 10 ** (v / 20) for n, v in fig["gain_by_code"].items()}
    # (g_unit n + g_off) / g_n = 1 at every code, least squares: each code's error in relative terms
    a = np.array([[n / v, 1 / v] for n, v in g.items()])
    (g_unit, g_off), *_ = np.linalg.lstsq(a, np.ones(len(g)), rcond=None)
    return {"g_unit": float(g_unit), "g_off": float(g_off), "f_hp": fig["hp_corner"], "f_lp": fig["lp_corner"] * 1e3, "vout_dc": fig["output_dc"], "v_lo": swing["output_swing_low"],
            "dv_hi": vdd - swing["output_swing_high"], "iq": fig["supply_current"] * 1e-6, "r_out": R_OUT}


def derive(source=None) -> dict:
    src, cases = records(source)
    _, amp = amp_model.records()
    fits = {}
    for key, fig in cases.items():
        sw = amp.get(key) or amp.get("tt_27") or next(iter(amp.values()))
        fits[key] = fit(fig, sw, cs.parse(key)[0].vdd)
    typical = "tt_27" if "tt_27" in fits else sorted(fits)[0]
    veriloga.write_sources(TEMPLATE, VA, CARDS, MODULE, fits, typical, src, PARAM_ORDER, DOC, PINS,
                           "kuwen/views/pga_model.py")
    return {"source": src, "cases": cases, "fits": fits}


def model_netlist(card: str, osdi) -> Path:
    return veriloga.model_netlist(CELL, PINS, card, osdi, CARDS, WORK)


def compare(keys=None, cases=None) -> dict:
    """The gain stage's ac bench on the model at each case, beside the records."""
    from kuwen import ngspice as ng, signoff
    if cases is None:
        _, cases = records()
    keys = keys or list(cases)
    osdi = veriloga.compile_osdi(VA, WORK)
    blk = registry.get(CELL)
    jobs = []
    for key in keys:
        net = model_netlist(f"{MODULE}_{key}", osdi)
        text, files = blk.benches["ac"].deck(cs.parse(key)[0], net.resolve(), "short")
        # the model has no PTAT inside: the bench's probe of the PTAT output device's current
        # (its bias_current row, not compared here) reads 0
        text = re.sub(r"abs\(@m\.[^)]*\)", "0", text)
        jobs.append(ng.Job("ac", text, signoff.sim_dir(blk, "model") / key / "ac", files))
    out = {}
    for key, r in zip(keys, ng.run_all(jobs, progress=f"{CELL} model")):
        got = blk.benches["ac"].measure(r)
        rows = {f: (cases[key][f], got[f]) for f in FIGURES}
        for n, v in sorted(cases[key]["gain_by_code"].items(), key=lambda x: int(x[0])):
            rows[f"gain code {n} (dB)"] = (v, got["gain_by_code"][int(n)])
        out[key] = rows
    return out


def table(cmp: dict) -> str:
    L = ["| case | figure | records | model | difference |", "|---|---|---|---|---|"]
    for key, rows in cmp.items():
        for f, (x, m) in rows.items():
            d = f"{m - x:+.3f}" if ("dB" in f or f == "gain_error" or f == "output_dc") else f"{100 * (m / x - 1):+.1f} %"
            L.append(f"| {key} | {f} | {x:.4g} | {m:.4g} | {d} |")
    return "\n".join(L)


def agrees(cmp: dict) -> bool:
    """Gain at every code within 0.1 dB, band corners and supply current within 10 %, output DC
    level within 10 mV."""
    for rows in cmp.values():
        for f, (x, m) in rows.items():
            if "dB" in f and abs(m - x) > 0.1:
                return False
            if f in ("hp_corner", "lp_corner", "supply_current") and abs(m / x - 1) > 0.1:
                return False
            if f == "output_dc" and abs(m - x) > 0.01:
                return False
    return True
