"""Measurements shared by every block's benches: crossings, log-frequency reads, settling, the
least-squares THD fit, -3 dB corners."""
import math

import numpy as np


def cross(x, y, level):
    """First x where y crosses level, linearly interpolated (pass log10(f) for frequency axes)."""
    s = np.sign(y - level)
    idx = np.where(s[:-1] * s[1:] <= 0)[0]
    if len(idx) == 0:
        return float("nan")
    i = idx[0]
    if y[i + 1] == y[i]:
        return float(x[i])
    return float(x[i] + (level - y[i]) * (x[i + 1] - x[i]) / (y[i + 1] - y[i]))


def at(f, y, f0):
    """y at frequency f0, interpolated on a log-frequency axis."""
    return float(np.interp(np.log10(f0), np.log10(f), y))


def settle(t, v, t0, t1, tol=0.01):
    """Settling time (to tol of the step) of the step at t0, judged against the mean of the last
    5 us before t1."""
    base = v[(t < t0)][-1]
    final = v[(t > t1 - 5e-6) & (t < t1)].mean()
    band = tol * abs(final - base)
    w = (t >= t0) & (t < t1)
    bad = np.where(np.abs(v[w] - final) > band)[0]
    return float(t[w][bad[-1]] - t0) if len(bad) else 0.0


def thd_fit(v, cycles=4, harmonics=5):
    """THD of a coherent window of `cycles` periods by a least-squares fit of the fundamental, its
    harmonics, an offset and a straight line (IEEE 1057 style). Without drift the fit equals the
    FFT's bins. The line takes a slow baseline drift, which a plain FFT spreads into every harmonic
    bin: a stage whose DC is held by pseudo-resistors settles for seconds. (A 14 mV ramp over the
    window read as THD -52 dB at ff -20 C; that ramp came from the solver, see kuwen/bench.py.)"""
    v = v[-(len(v) // cycles) * cycles:] if len(v) % cycles else v
    n = np.arange(len(v))
    ph = 2 * np.pi * cycles * n / len(v)
    cols = [np.ones_like(ph), n / len(v)]
    for k in range(1, harmonics + 1):
        cols += [np.cos(k * ph), np.sin(k * ph)]
    coef = np.linalg.lstsq(np.stack(cols, axis=1), v, rcond=None)[0]
    amp = [math.hypot(coef[2 * k], coef[2 * k + 1]) for k in range(1, harmonics + 1)]
    fund, h = amp[0], amp[1:]
    return {"thd": 20 * math.log10(math.sqrt(sum(x * x for x in h)) / fund),
            "thd_vpp": 2 * fund,
            "thd_harmonics_db": [20 * math.log10(x / fund) for x in h]}


def band_corners(f, g_db, g_mid):
    """(low, high) -3 dB frequencies of a band-pass response around its peak."""
    lf = np.log10(f)
    i = int(np.argmax(g_db))
    lo = cross(lf[:i + 1][::-1], g_db[:i + 1][::-1], g_mid - 3.0)
    hi = cross(lf[i:], g_db[i:], g_mid - 3.0)
    return 10 ** lo, 10 ** hi


def noise_rms(f, density, band):
    """rms of a noise density over band (lo, hi), same unit as density times sqrt(Hz)."""
    w = (f >= band[0]) & (f <= band[1])
    return float(np.sqrt(np.trapezoid(density[w] ** 2, f[w])))
