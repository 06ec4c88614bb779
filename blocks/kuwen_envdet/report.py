"""kuwen_envdet plots for its sign-off report (kuwen/report.py writes the table): the transfer
OUT - REF against the step A at every case run, the OUT - REF waveforms at tt 27 C (reset, preamble, zero
run, preamble), and the Monte Carlo histograms."""
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kuwen.ngspice import read_wrdata

from . import benches as eb


def plots(view, res, pdir):
    from kuwen.signoff import sim_dir
    from blocks.kuwen_envdet import BLOCK
    made = []
    if res.get("cases"):
        fig, ax = plt.subplots(1, 2, figsize=(9, 3.4))
        apk = np.array(eb.AMPS_VPP)
        for key, v in res["cases"].items():
            d = np.array([v[f"transfer_{a:g}Vpp"] for a in eb.AMPS_VPP])
            ax[0].plot(apk, d, "o-", ms=3, lw=0.8, label=key)
            err = [20 * np.log10(x / a) for x, a in zip(d[1:], apk[1:])]
            ax[1].semilogx(apk[1:], err, "o-", ms=3, lw=0.8, label=key)
        ax[0].plot(apk, apk, "k:", lw=0.6, label="k = 1")
        ax[0].set_xlabel("step A (V)"), ax[0].set_ylabel("OUT - REF (V)")
        for y in (0.421, 0.594):      # kuwen_compref's thresholds
            ax[1].axvline(y, color="grey", lw=0.5)
        ax[1].set_xlabel("step A (V)"), ax[1].set_ylabel("error (dB)")
        for a in ax:
            a.grid(True, lw=0.3), a.legend(fontsize=7)
        fig.tight_layout(), fig.savefig(pdir / "transfer.png", dpi=80), plt.close(fig)
        made.append("transfer.png")
    try:
        r = read_wrdata(sim_dir(BLOCK, view) / "tt_27" / "tran" / "envdet_tran.dat")
    except (FileNotFoundError, OSError):
        r = None
    if r is not None:
        fig, ax = plt.subplots(figsize=(8, 3.4))
        for k, a in enumerate(eb.AMPS_VPP):
            ax.plot(r["time"] * 1e3, r[f"d_a{k}"], lw=0.8, label=f"{a:.3g} V step")
        ax.set_xlabel("ms"), ax.set_ylabel("OUT - REF (V)"), ax.grid(True, lw=0.3), ax.legend(fontsize=7, ncol=2)
        fig.tight_layout(), fig.savefig(pdir / "tran.png", dpi=80), plt.close(fig)
        made.append("tran.png")
    mc = res.get("mc")
    if mc:
        s = mc["samples"]
        fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
        ax[0].hist(s["gain_db"], bins=20), ax[0].set_xlabel("gain error at a 0.5 V step (dB)")
        ax[1].hist(s["offset_mV"], bins=20), ax[1].set_xlabel("OUT - REF at zero input (mV)")
        fig.tight_layout(), fig.savefig(pdir / "mc_hist.png", dpi=80), plt.close(fig)
        made.append("mc_hist.png")
    return made
