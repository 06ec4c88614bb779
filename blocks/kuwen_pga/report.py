"""The gain stage's own parts of its sign-off report (kuwen/report.py writes the table): gain
error by code in the Monte Carlo, gain and settling per code at tt, and plots."""
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kuwen.ngspice import read_wrdata
from kuwen.records import fmt

from . import benches as pb


def extras(doc, recs, res, view):
    L = ["", "Stage: `kuwen_amp` (CMFULL low) in capacitive feedback, Cf = 2 Cu, 6-bit bank, gain n/2 for "
         "n = 1..63, idle plates on a buffered VCM, 20 pF MiM load, VIN ideal at 0.9 V DC (the gain-change "
         "bench: at the stage's own common mode)."]
    mc = res.get("mc")
    if mc:
        g = np.array(mc["samples"]["gain_error_dB"]).reshape(len(pb.MC_CODES), -1)
        L += ["", "Gain error by code in the Monte Carlo (dB, mean ± sigma): " + ", ".join(
            f"n={c}: {row.mean():+.3f} ± {row.std(ddof=1):.3f}" for c, row in zip(pb.MC_CODES, g)) + "."]
    t = res["cases"].get("tt_27", {})
    if t.get("gain_by_code"):
        L += ["", "## Per code at tt, 27 °C", "", "| code n | nominal (dB) | gain (dB) | error (dB) | 1 % settling (µs) "
              "| onto n from n - 1: 1 % settling (µs) | loop PM (°) | loop crossover (kHz) |",
              "|---|---|---|---|---|---|---|---|"]
        st = {int(k): v for k, v in t.get("settling_by_code", {}).items()}
        gc = {int(k.split("->")[1]): v for k, v in t.get("gain_change_by_code", {}).items()
              if int(k.split("->")[0]) == int(k.split("->")[1]) - 1 or k == "2->1"}
        pm = {int(k): v for k, v in t.get("loop_pm_by_code", {}).items()}
        fc = {int(k): v for k, v in t.get("loop_crossover_by_code", {}).items()}
        for n, gdb in sorted(t["gain_by_code"].items(), key=lambda x: int(x[0])):
            n = int(n)
            L.append(f"| {n} | {pb.nominal_db(n):.3f} | {gdb:.3f} | {gdb - pb.nominal_db(n):+.3f} | {fmt(st.get(n), 3)} "
                     f"| {fmt(gc.get(n), 3)} | {fmt(pm.get(n), 3)} | {fmt(fc.get(n), 3)} |")
        if t.get("gain_change_by_code"):
            L += ["", "Gain changes at tt, 27 °C (1 % of the new value, µs): " + ", ".join(
                f"{k}: {fmt(v, 3)}" for k, v in t["gain_change_by_code"].items()) + "."]
    return L


def plots(view, res, pdir):
    from kuwen.signoff import sim_dir
    from blocks.kuwen_pga import BLOCK
    base = sim_dir(BLOCK, view) / "tt_27"
    made = []
    mc = res.get("mc")
    if mc:
        s = mc["samples"]
        fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
        ax[0].hist(s["offset_mV"], bins=20), ax[0].set_xlabel("OUT - VCM (mV)")
        ax[1].hist(s["gain_error_dB"], bins=20), ax[1].set_xlabel("gain error (dB), codes " + "/".join(map(str, pb.MC_CODES)))
        fig.tight_layout(), fig.savefig(pdir / "mc_hist.png", dpi=80), plt.close(fig)
        made.append("mc_hist.png")
    try:
        ac = read_wrdata(base / "ac" / "pga_ac.dat")
        st = read_wrdata(base / "step" / "pga_step.dat")
    except (FileNotFoundError, OSError):
        return made
    fig, ax = plt.subplots(figsize=(7, 3.5))
    for k in ac:
        if k.startswith("g") and k[1:].isdigit():
            ax.semilogx(ac["frequency"], ac[k], lw=0.8, label=f"n={k[1:]}")
    ax.semilogx(ac["frequency"], ac["gps"], "k--", lw=0.8, label=f"VDD to OUT, n={pb.TOP}")
    ax.set_xlabel("Hz"), ax.set_ylabel("dB"), ax.grid(True, which="both", lw=0.3), ax.legend(fontsize=7)
    fig.tight_layout(), fig.savefig(pdir / "gain.png", dpi=80), plt.close(fig)
    made.append("gain.png")
    fig, ax = plt.subplots(figsize=(7, 3.5))
    for k in st:
        if k.startswith("v(out_c"):
            ax.plot(st["time"] * 1e6, st[k], lw=0.8, label=f"n={k[7:-1]}")
    ax.set_xlabel("µs"), ax.set_ylabel("V"), ax.grid(True, lw=0.3), ax.legend(fontsize=7)
    fig.tight_layout(), fig.savefig(pdir / "step.png", dpi=80), plt.close(fig)
    made.append("step.png")
    return made
