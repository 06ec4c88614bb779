"""The amplifier's own parts of its sign-off report (kuwen/report.py writes the table): the hand
model beside the simulation, SMC beside SMFFC, PSRR beside the lecture, and plots from the tt
bench data."""
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from kuwen.ngspice import read_wrdata
from kuwen.records import fmt as _fmt

# Why the hand model and the simulation part by more than 20 %, where they do (row -> reason).
HAND_GAP = {
    "input_noise_10k": "the hand figure is channel thermal noise of the pair and mirror only; at "
                       "10 kHz the mirror's flicker noise and the NMOS thermal excess factor of the "
                       "kit's model (gamma above the 0.7 assumed) add the rest",
    "phase_margin": "the three-node model has no pole at the mirror diode node D (gm3 / 2 pF, about "
                    "1.7 MHz), through which half the input signal and the whole gmf1 feedforward "
                    "pass; it also takes the gm/ID tables of 10 um single fingers for the unit devices",
    "slew_rate": "the hand figure is I1/Cm; the simulated ramp is measured 20-80 % and includes the "
                 "gate-drain capacitance of MF that adds to Cm",
}


def hand():
    """The hand model's figures at tt (make gmid's tables), for the report's hand column."""
    from blocks.kuwen_amp import design, sizing
    from kuwen.gmid.lut import LUT, NPZ
    if not NPZ.is_file():
        return None
    d = design.DEFAULT
    return sizing.figures(d, sizing.predict(d, LUT.load()))


def extras(doc, recs, res, view):
    """Where hand and simulation part, SMC beside SMFFC, PSRR against the lecture, figures without
    a row: the amplifier's own sections of its report."""
    from kuwen import cases
    from kuwen.signoff import run_cases
    from blocks.kuwen_amp import BLOCK, generator
    L = []
    h = hand() or {}
    gaps = []
    for name, hv in h.items():
        typ = next((r["value"] for r in recs if r["row"] == name and r["corner"].startswith("tt_27")), None)
        if typ is not None and hv and abs(typ - hv) / abs(hv) > 0.2:
            gaps.append(f"- **{name}**: hand {hv:.4g}, simulated {typ:.4g} at tt: "
                        f"{HAND_GAP.get(name, 'not yet explained')}.")
    if gaps:
        L += ["", "Hand model and simulation differ by more than 20 % on:", ""] + gaps
    t = res["cases"].get("tt_27", {})
    if view == "schematic" and t:
        smc_net = generator.write_netlists()["smc_amp"]
        bench_of = {"ac": BLOCK.benches["ac"], "step": BLOCK.benches["step"]}
        smc_blk = type(BLOCK)(name="smc_amp", folder=BLOCK.folder, netlist=lambda: smc_net,
                              benches={k: type(v)(lambda c, n, f, _d=v.deck: _d(c, n, f, subckt="smc_amp"), v.measure)
                                       for k, v in bench_of.items()})
        smc = run_cases(smc_blk, smc_net, cases.TT, "short", view)["tt_27"]
        L += ["", "## SMC against SMFFC (tt, 27 °C, same sizing)", "", "| row | SMC | SMFFC |", "|---|---|---|"]
        for k in ("supply_current", "gbw", "phase_margin", "gain_margin", "input_noise_10k", "settling_1pct"):
            L.append(f"| {k} | {_fmt(smc.get(k))} | {_fmt(t.get(k))} |")
        lecture = lecture_psrr(view)
        L += ["", "## PSRR against the lecture's two-stage expressions (tt, 0.1 Hz)", "",
              "| | simulated | lecture (:139, :147) on our stages | difference |", "|---|---|---|---|"]
        for k in ("plus", "minus"):
            sim, lec = lecture[f"psrr_{k}_dc_sim"], lecture[f"psrr_{k}_dc_lecture"]
            L.append(f"| PSRR{'+' if k == 'plus' else '-'} | {sim:.1f} dB | {lec:.1f} dB | {sim - lec:+.1f} dB |")
        L += ["", "Stage II is taken from node 1 to the output (gmII = gm2 gmL/gp2 + gmf2, gds6 = ML, "
              "gds7 = MF). The lecture's circuit has a supply-referred second-stage gate; ours has "
              "node 2 referred to VDD through the M7B diode, so the two are compared, not forced."]
    extra = ("gain_margin", "loop_gain_crossover", "loop_gain_pm", "psrr_minus_1k", "cmrr_1k",
             "input_noise_band", "slew_up", "slew_down", "thd_vpp")
    if t:
        L += ["", "Figures without a row (tt, 27 °C): " + ", ".join(f"{k} {_fmt(t.get(k))}" for k in extra) + ". "
              "Noise band: 100 Hz-10 kHz, µV rms; settling per code: "
              + ", ".join(f"n={k}: {v:.1f} µs" for k, v in t.get("settling_by_code", {}).items()) + "."]
    return L


def lecture_psrr(view="schematic"):
    """Simulated low-frequency PSRR at tt beside the lecture's two-stage DC expressions."""
    from kuwen import ngspice as ng
    from kuwen.cases import Case
    from kuwen.signoff import sim_dir
    from blocks.kuwen_amp import BLOCK, benches, generator
    p = generator.load_params("smffc")
    models = {d: p["devices"][d]["model"] for d in benches.OPDEV}
    net = generator.write_netlists()["kuwen_amp"]
    text, files = benches.deck_opdev(Case(), net.resolve(), models)
    r = ng.run(ng.Job("opdev", text, sim_dir(BLOCK, view) / "opdev", files))
    out = benches.psrr_lecture_check(r["opdev.dat"])
    ac = ng.read_wrdata(sim_dir(BLOCK, view) / "tt_27" / "ac" / "ac.dat")
    out["psrr_plus_dc_sim"] = float(ac["psrrp"][0])
    out["psrr_minus_dc_sim"] = float(ac["psrrm"][0])
    return out


def _hist(samples, path):
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
    ax[0].hist(samples["offset_mV"], bins=20)
    ax[0].set_xlabel("input offset (mV)")
    if samples.get("phase_margin"):
        ax[1].hist(samples["phase_margin"], bins=20)
        ax[1].set_xlabel("phase margin (deg)")
    for a in ax:
        a.set_ylabel("samples")
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)


def _save(fig, path, made):
    fig.tight_layout()
    fig.savefig(path, dpi=80)
    plt.close(fig)
    made.append(path.name)


def _axes(xlabel, ylabel):
    fig, ax = plt.subplots(figsize=(7, 3.5))
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.grid(True, which="both", lw=0.3)
    return fig, ax


def plots(view, res, pdir):
    """Bode, PSRR, noise, step and FFT at tt 27 C from the bench data; the Monte Carlo histogram."""
    from kuwen.signoff import sim_dir
    from blocks.kuwen_amp import BLOCK
    base = sim_dir(BLOCK, view) / "tt_27"
    made = []
    if res.get("mc"):
        _hist(res["mc"]["samples"], pdir / "mc_hist.png")
        made.append("mc_hist.png")
    try:
        ac = read_wrdata(base / "ac" / "ac.dat")
        nz = read_wrdata(base / "ac" / "noise.dat")
        st = read_wrdata(base / "step" / "step.dat")
        th = read_wrdata(base / "thd" / "thd.dat")
    except (FileNotFoundError, OSError):
        return made
    f = ac["frequency"]
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    ax[0].semilogx(f, ac["ol_db"], label="open loop (servo)")
    ax[0].semilogx(f, ac["lg_db"], "--", label="loop gain (injection)")
    ax[1].semilogx(f, ac["ol_ph"], label="open loop")
    ax[1].semilogx(f, ac["lg_ph"], "--", label="loop gain")
    ax[0].axhline(0, color="k", lw=0.5)
    ax[1].axhline(-180, color="k", lw=0.5)
    ax[0].set_ylabel("dB")
    ax[1].set_ylabel("deg")
    ax[1].set_xlabel("Hz")
    ax[0].legend()
    for a in ax:
        a.grid(True, which="both", lw=0.3)
    _save(fig, pdir / "bode.png", made)
    fig, ax = _axes("Hz", "dB")
    ax.semilogx(f, ac["psrrp"], label="PSRR+")
    ax.semilogx(f, ac["psrrm"], label="PSRR-")
    ax.semilogx(f, ac["ol_db"] - ac["cm_db"], label="CMRR")
    ax.legend()
    _save(fig, pdir / "psrr.png", made)
    fig, ax = _axes("Hz", "input noise (nV/√Hz)")
    ax.loglog(nz["frequency"], nz["inoise_spectrum"] * 1e9)
    _save(fig, pdir / "noise.png", made)
    fig, ax = plt.subplots(figsize=(7, 3.5))
    t = st["time"] * 1e6
    ax.plot(t, st["v(inp_sr)"], label="input (unity gain)")
    ax.plot(t, st["v(out_sr)"], label="output (unity gain)")
    for k in st:
        if k.startswith("v(out_c"):
            ax.plot(t, st[k], lw=0.8, label=k[6:-1].replace("c", "code "))
    ax.set_xlabel("µs")
    ax.set_ylabel("V")
    ax.legend(fontsize=7)
    _save(fig, pdir / "step.png", made)
    v = th["v(out_th)"]
    spec_ = np.abs(np.fft.rfft(v - v.mean())) / len(v) * 2
    fr = np.arange(len(spec_)) * 1e3 / 4            # 4 cycles of 1 kHz in the record
    fig, ax = plt.subplots(figsize=(7, 3.5))
    ax.plot(fr[1:40] / 1e3, 20 * np.log10(spec_[1:40] / spec_.max() + 1e-15), "o-", ms=3)
    ax.set_xlabel("kHz")
    ax.set_ylabel("dBc")
    ax.set_title("coherent FFT, top gain code, 0.8 Vpp at 1 kHz")
    ax.grid(True, lw=0.3)
    _save(fig, pdir / "fft.png", made)
    return made
