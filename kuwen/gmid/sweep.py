"""gm/ID characterisation of the core devices by ngspice DC sweeps.

Each deck sweeps |VGS| at fixed |VDS| for one device type and one corner, with one 10 um wide
instance per channel length, and saves the device-internal gm, id, gds and cgg.  The pfets are
simulated with source and bulk at 0 V and negative gate/drain, which is the same operating point
as a pfet with its source at VDD.
"""
import numpy as np

from kuwen import BUILD
from kuwen import ngspice as ng
from kuwen.pdk import lib_line

DEVICES = ("nfet_01v8", "nfet_01v8_lvt", "pfet_01v8", "pfet_01v8_lvt")
LENGTHS = (0.35, 0.5, 1.0, 2.0, 4.0, 8.0, 16.0)   # um; L >= 0.35 um throughout the project
W = 10.0                                   # um, the characterised width
VDS = 0.6                                  # V, |VDS| of a device in the middle of the swing
CORNERS = ("tt", "ss", "ff", "sf", "fs")
PARAMS = ("gm", "id", "gds", "cgg")


def _lname(l):
    return f"{l:g}".replace(".", "p")


def deck(device: str, corner: str, temp: float = 27.0, models=None) -> str:
    sgn = -1 if device.startswith("pfet") else 1
    name = f"sky130_fd_pr__{device}"
    out = f"gmid_{device}_{corner}_{temp:g}.dat"
    lines = [f"* gm/ID sweep {device} {corner} {temp} C", lib_line(corner, models),
             f".temp {temp}", f"vd d 0 {sgn * VDS}", "vg g 0 0"]
    vecs = []
    for l in LENGTHS:
        inst = f"xm{_lname(l)}"
        lines.append(f"{inst} d g 0 0 {name} w={W} l={l} nf=1")
        vecs += [f"@m.{inst}.m{name}[{p}]" for p in PARAMS]
    lines += [".control", ng.WRDATA_OPTS.strip(), "save g " + " ".join(vecs),
              f"dc vg 0 {sgn * 1.8} {sgn * 0.01}"]
    lets = []
    for l in LENGTHS:
        inst = f"xm{_lname(l)}"
        for p in PARAMS:
            v = f"{p}_{_lname(l)}"
            lines.append(f"let {v} = abs(@m.{inst}.m{name}[{p}])")
            lets.append(v)
    lines += ["let vgs = abs(v(g))", f"wrdata {out} vgs " + " ".join(lets), ".endc", ".end"]
    return "\n".join(lines) + "\n", out


def run(corners=CORNERS, temps=(27.0,), devices=DEVICES, models=None):
    """-> {(device, corner, temp): {L: {vgs, gm, id, gds, cgg arrays}}}, per 1 um of width."""
    keys, jobs = [], []
    for d in devices:
        for c in corners:
            for t in temps:
                text, out = deck(d, c, t, models)
                jobs.append(ng.Job(out[:-4], text, BUILD / "gmid", [out]))
                keys.append((d, c, t))
    res = ng.run_all(jobs, progress="gm/ID")
    data = {}
    for k, r, j in zip(keys, res, jobs):
        tab = r[j.outputs[0]]
        data[k] = {l: {"vgs": tab["vgs"], **{p: tab[f"{p}_{_lname(l)}"] / W
                                            for p in PARAMS}} for l in LENGTHS}
    return data


def save_npz(data, path):
    flat = {}
    for (d, c, t), per_l in data.items():
        for l, tab in per_l.items():
            for p, arr in tab.items():
                flat[f"{d}|{c}|{t:g}|{l:g}|{p}"] = arr
    np.savez_compressed(path, **flat)


def load_npz(path):
    data = {}
    with np.load(path) as z:
        for key in z.files:
            d, c, t, l, p = key.split("|")
            data.setdefault((d, c, float(t)), {}).setdefault(float(l), {})[p] = z[key]
    return data
