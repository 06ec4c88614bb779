"""AGC gain plan: does a gain ladder hold 0.5 Vpp +-2 dB at the output for inputs 2..200 mV?

The stage (`kuwen_pga`, blocks/kuwen_pga/spec.yaml) has Cf = 2 unit MiM squares and a 6-bit binary
input bank of 1, 2, 4, 8, 16 and 32 units on pins G0..G5: gain n/2 for the code n = 1..63
(-6.0 to +29.96 dB). The brief's 0-30 dB in 6 dB steps are the codes 2, 4, 8, 16, 32 (0, 6.0,
12.0, 18.1, 24.1 dB) and 63 (29.96 dB); the codes between them are the AGC's finer steps.

Why Cf = 2 and not Cf = 1 (gain n, 0 dB at code 1 and 30.1 dB at code 32): the idle plates go to
VCM, so every unit of the bank loads the summing node at every code, and the loop's feedback factor
is Cf / (Cf + bank + Cpar) at every code. Cf = 1 with the 63-unit bank reaches 36 dB that nobody
asks for, and halves the feedback factor (1/64 against 2/65); the settling the brief asks
(10 us to 1 %) needs that factor (reports/milestone1.md, blocks/kuwen_amp/hand/loop.py).

The AGC (Verilog) reads this file: `STAGE_CODES`, `stage_gain_db(code)` and `ladder()`, whose
entries are (total gain in dB, (code of stage 1, code of stage 2)); a code is the binary number on
G5..G0.
"""
import math

import numpy as np

OUT_VPP = 0.5
WINDOW_DB = 2.0
GAIN_ERR_DB = 0.5         # allowance for gain error (capacitor mismatch, finite loop gain)
VIN = (2e-3, 200e-3)      # Vpp envelope at the input
BITS = 6                  # gain pins G0..G5
CF_UNITS = 2              # feedback capacitor, in unit squares
STAGE_CODES = range(1, 2 ** BITS)      # code 0 (no input capacitor) is not a gain
BINARY_CODES = tuple(2 ** k for k in range(BITS))   # one bit set: 1, 2, 4, 8, 16, 32
BRIEF_POINTS = {0: 2, 6: 4, 12: 8, 18: 16, 24: 32, 30: 63}   # brief's dB -> our code
LADDER_STEP_DB = 2.5


def db(x):
    return 20 * math.log10(x)


def stage_gain(code, cf_units=CF_UNITS):
    return code / cf_units


def stage_gain_db(code, cf_units=CF_UNITS):
    return db(stage_gain(code, cf_units))


def feedback_factor(cf_units=CF_UNITS, bank_units=2 ** BITS - 1, cpar_units=0.0):
    """Cf over everything on the summing node: the idle plates sit on VCM, so it holds at every code."""
    return cf_units / (cf_units + bank_units + cpar_units)


def brief_ladder():
    """The brief: one stage, 0..30 dB in 6 dB steps."""
    return [(g, (g,)) for g in range(0, 31, 6)]


def cascade_ladder(cf_units=CF_UNITS, step_db=LADDER_STEP_DB, lo_db=6.0, hi_db=50.0, codes=STAGE_CODES):
    """Two identical stages of gain n/cf_units, products picked for a ladder of ~step_db;
    n1 >= n2 so the first stage carries the gain (lower input-referred noise), and the second
    stage never attenuates (n2 >= cf_units), so the first stage's output stays below the final
    output's window."""
    pairs = [(n1 * n2 / cf_units ** 2, n1, n2) for n1 in codes for n2 in codes
             if n1 >= n2 >= cf_units]
    ladder = []
    t = lo_db
    while t <= hi_db + 1e-9:
        g, n1, n2 = min(pairs, key=lambda p: (abs(db(p[0]) - t), -p[1]))
        if not ladder or db(g) > ladder[-1][0] + 0.01:
            ladder.append((db(g), (n1, n2)))
        t += step_db
    return ladder


def ladder():
    """The AGC's gain ladder for two kuwen_pga stages in cascade: [(dB, (code1, code2)), ...]."""
    return cascade_ladder(CF_UNITS, LADDER_STEP_DB)


def coverage(ladder, n=2001):
    """Fraction of the log input range for which some ladder gain puts the output inside the
    window narrowed by the gain-error allowance; and the largest step of the ladder."""
    half = WINDOW_DB - GAIN_ERR_DB
    vin = np.logspace(math.log10(VIN[0]), math.log10(VIN[1]), n)
    gains = np.array([g for g, _ in ladder])
    need = db(OUT_VPP) - 20 * np.log10(vin)              # dB of gain that gives exactly 0.5 Vpp
    ok = np.array([np.any(np.abs(gains - x) <= half) for x in need])
    steps = np.diff(gains)
    return dict(fraction=float(ok.mean()), max_step=float(steps.max()) if len(steps) else float("nan"),
                need_db=(float(need.min()), float(need.max())), gain_db=(float(gains.min()), float(gains.max())),
                uncovered=(float(vin[~ok].min()), float(vin[~ok].max())) if (~ok).any() else None)


def settling_1pct(gbw_hz, gain):
    """Linear 1 % settling of a capacitive stage of gain Cin/Cf with only the selected plates on
    the summing node: beta = 1/(1 + gain). This was milestone one's figure; the stage keeps its idle
    plates on VCM, so its beta is feedback_factor() at every code (blocks/kuwen_amp/hand/loop.py)."""
    return math.log(100) * (1 + gain) / (2 * math.pi * gbw_hz)
