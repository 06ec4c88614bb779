"""Capacitance per area and per perimeter of cap_mim_m3_1, measured by simulation on both model
libraries (an AC current through square and oblong capacitors, fitted to C = ca*A + cp*P)."""
import numpy as np

from kuwen import BUILD
from kuwen import ngspice as ng
from kuwen.pdk import lib_line

SIZES = [(10, 10), (20, 20), (30, 30), (10, 40), (5, 60)]    # W x L in um


def deck(models: str) -> str:
    lines = ["* cap_mim_m3_1 capacitance per area and perimeter", lib_line("tt", models),
             "vac top 0 dc 0 ac 1"]
    for i, (w, l) in enumerate(SIZES):
        # each capacitor gets its own 0 V ammeter so its current is read alone
        lines += [f"vm{i} top t{i} 0", f"xc{i} t{i} 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}"]
    meas = " ".join(f"c{i}" for i in range(len(SIZES)))
    lines += [".control", ng.WRDATA_OPTS.strip(), "ac lin 1 1k 1k"]
    lines += [f"let c{i} = abs(i(vm{i}))/(2*pi*1e3)" for i in range(len(SIZES))]
    lines += [f"wrdata mim_{models}.dat {meas}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def measure(models_list=("combined", "ngspice")):
    jobs = [ng.Job(f"mim_{m}", deck(m), BUILD / "hand", [f"mim_{m}.dat"]) for m in models_list]
    out = {}
    for m, res in zip(models_list, ng.run_all(jobs)):
        d = res[f"mim_{m}.dat"]
        c = np.array([d[f"c{i}"][0] for i in range(len(SIZES))])
        A = np.array([[w * l, 2 * (w + l)] for w, l in SIZES], dtype=float)
        (ca, cp), *_ = np.linalg.lstsq(A, c, rcond=None)
        out[m] = dict(ca=ca, cp=cp, c=c)          # F/um^2, F/um
    return out


def area_um2(c_farad: float, ca: float, cp: float, aspect: float = 1.0) -> float:
    """Area of a single square-ish MiM of capacitance c (drawn W*L, no spacing)."""
    # solve ca*w*l + cp*2(w+l) = c with l = aspect*w
    a, b = ca * aspect, 2 * cp * (1 + aspect)
    w = (-b + np.sqrt(b * b + 4 * a * c_farad)) / (2 * a)
    return float(w * w * aspect)
