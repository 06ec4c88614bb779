"""AGC gain plan: does a gain ladder hold 0.5 Vpp +-2 dB at the output for inputs 2..200 mV?

A capacitive-feedback stage has gain Cin/Cf.  With Cf = 1 unit and Cin a 5-bit binary bank
(1, 2, 4, 8, 16 units) the gain is the integer n = 1..31 (0..29.8 dB).
"""
import math

import numpy as np

OUT_VPP = 0.5
WINDOW_DB = 2.0
GAIN_ERR_DB = 0.5         # allowance for gain error (capacitor mismatch, finite loop gain)
VIN = (2e-3, 200e-3)      # Vpp envelope at the input
BANK = range(1, 32)       # 5-bit binary input bank, Cf = 1 unit


def db(x):
    return 20 * math.log10(x)


def brief_ladder():
    """The brief: one stage, 0..30 dB in 6 dB steps."""
    return [(g, (g,)) for g in range(0, 31, 6)]


def cascade_ladder(cf_units=2, step_db=3.0, lo_db=6.0, hi_db=50.0):
    """Two identical stages of gain n/cf_units, products picked for a ladder of ~step_db;
    n1 >= n2 so the first stage carries the gain (lower input-referred noise), and the second
    stage never attenuates (n2 >= cf_units), so the first stage's output stays below the final
    output's window."""
    pairs = [(n1 * n2 / cf_units ** 2, n1, n2) for n1 in BANK for n2 in BANK
             if n1 >= n2 >= cf_units]
    ladder = []
    t = lo_db
    while t <= hi_db + 1e-9:
        g, n1, n2 = min(pairs, key=lambda p: (abs(db(p[0]) - t), -p[1]))
        if not ladder or db(g) > ladder[-1][0] + 0.01:
            ladder.append((db(g), (n1, n2)))
        t += step_db
    return ladder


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
    """Linear 1 % settling of a capacitive stage of gain Cin/Cf: beta = 1/(1 + gain)."""
    return math.log(100) * (1 + gain) / (2 * math.pi * gbw_hz)
