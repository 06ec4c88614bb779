"""Amplifier benches: ngspice decks generated from one place, and their measurements.

Every deck instantiates the DUT subcircuit from a netlist file (schematic or extracted), drives it
from ideal bench sources only, and loads it with a real 20 pF built from cap_mim_m3_1 squares.
Independent copies of the DUT share one deck where the analysis is the same (one model load).

Decks per case (corner, temperature, supply):
  ac    : op (supply current), AC open loop with a DC servo, loop gain by voltage injection
          (Middlebrook), PSRR+ and PSRR- in unity gain, CMRR, and .noise
  swing : open-loop DC gain at output levels set through the servo
  step  : slew up/down in unity gain, and 1 % settling in the gain stage's feedback network at gain
          codes (CMFULL low)
  thd   : least-squares THD of the top gain code at 0.8 Vpp, 1 kHz (stage network, CMFULL low)

Two uses, both held by the spec: the op-amp alone in unity gain with pin CMFULL high (all nine Cm
squares: ac, swing, slew, Monte Carlo), and inside kuwen_pga with CMFULL low (one square), whose
loop has feedback factor Cf/(Cf + bank + Cpar), about 1/36, at every code: the `stage` loop of the
ac deck, the settling and the THD decks present that network (Cf = 2 units, the 63-unit bank with
the code's plates on the source and the idle ones on VCM).
"""
import math
import re

import numpy as np

from kuwen import bench, measure as ms
from kuwen.bench import NOISE_BAND, VCM, header
from kuwen.block import Bench, MonteCarlo
from kuwen.ngspice import WRDATA_OPTS

from . import design

PGA_CU = 0.1e-12                # unit capacitor of the closed-loop benches (the gain stage's)
CF_UNITS = 2                    # feedback capacitor of the gain stage: 2 units (kuwen/gain_plan.py)
BANK_UNITS = 63                 # the stage's 6-bit bank: every unit on the summing node at every code
TOP_CODE = 63
R_DC = "10T"                    # bench DC feedback across Cf: corner far below 1 Hz
STEP_V = 0.4                    # V, output step of the settling bench
CU_SIDE = bench.mim_side(PGA_CU)


def dut(tag, case, subckt, inp, inn, out, vdd_ac=0, vss_ac=0, load=True, bottom="0", cmfull=True):
    """One DUT with its own supplies, bias source and 20 pF MiM load (bottom plates on `bottom`);
    CMFULL on its VDD (unity-gain use, full Cm) or, with cmfull=False, on its VSS (stage use)."""
    L = bench.supply(tag, case, vdd_ac, vss_ac) + [
        f"ib_{tag} vdd_{tag} ib_{tag} dc {design.DEFAULT.ibias}",
        f"x_{tag} vdd_{tag} vss_{tag} {inp} {inn} {out} ib_{tag} {'vdd' if cmfull else 'vss'}_{tag} {subckt}"]
    return L + (bench.hold_cap(tag, out, bottom) if load else [])


def cap(name, a, b, units):
    return bench.mim_units(name, a, b, units, CU_SIDE)


def stage_network(t, src, inn, fb, n):
    """The gain stage's capacitor network around INN at code n: n bank units from src, the idle
    63 - n on VCM (their own bench source), Cf = 2 units to fb, and the bench DC feedback."""
    L = [f"vidle_{t} idle_{t} 0 dc {VCM}", f"rdc_{t} {fb} {inn} {R_DC}"]
    L += cap(f"ci_{t}", src, inn, n)
    if BANK_UNITS - n:
        L += cap(f"cx_{t}", f"idle_{t}", inn, BANK_UNITS - n)
    return L + cap(f"cf_{t}", inn, fb, CF_UNITS)


# ---- deck generators --------------------------------------------------------------------------

def deck_ac(case, netlist, form="short", subckt="kuwen_amp"):
    pts = 10 if form == "short" else 40
    L = header("ac", case, netlist, klu=False)
    # 1: open loop, servo R-C holds INN at OUT for DC only
    L += [f"vin_ol inp_ol 0 dc {VCM} ac 1", "rs_ol out_ol inn_ol 1G", "cs_ol inn_ol 0 1"]
    L += dut("ol", case, subckt, "inp_ol", "inn_ol", "out_ol")
    # 2: loop gain in unity gain, voltage injected between OUT and INN
    L += [f"vin_lg inp_lg 0 dc {VCM}", "vinj_lg x_lg out_lg dc 0 ac 1"]
    L += dut("lg", case, subckt, "inp_lg", "x_lg", "out_lg")
    # 3, 4: PSRR+ and PSRR- in unity gain
    for t, a, b in (("pp", 1, 0), ("pm", 0, 1)):
        L += [f"vin_{t} inp_{t} 0 dc {VCM}"]
        L += dut(t, case, subckt, f"inp_{t}", f"out_{t}", f"out_{t}", vdd_ac=a, vss_ac=b)
    # 6: loop gain inside the gain stage's network (CMFULL low), voltage injected between OUT and Cf
    L += [f"vin_sl inp_sl 0 dc {VCM}", "vinj_sl x_sl out_sl dc 0 ac 1"]
    L += stage_network("sl", f"idle_sl", "inn_sl", "x_sl", 1)
    L += dut("sl", case, subckt, "inp_sl", "inn_sl", "out_sl", cmfull=False)
    # 5: common mode through both inputs, servo referred to the same source
    L += [f"vin_cm inp_cm 0 dc {VCM} ac 1", "vcm_cm ref_cm 0 dc 0 ac 1",
          "rs_cm out_cm inn_cm 1G", "cs_cm inn_cm ref_cm 1"]
    L += dut("cm", case, subckt, "inp_cm", "inn_cm", "out_cm")
    L += [".control", WRDATA_OPTS.strip(), "op",
          "let idd = -i(vdd_ol)", "let vout = v(out_ol)",
          "wrdata ac_op.dat idd vout",
          f"ac dec {pts} 0.1 100meg",
          "let ol_db = db(v(out_ol))", "let ol_ph = 180/pi*cph(v(out_ol))",
          "let lg = -v(out_lg)/v(x_lg)", "let lg_db = db(lg)", "let lg_ph = 180/pi*cph(lg)",
          "let psrrp = -db(v(out_pp))", "let psrrm = -db(v(out_pm))",
          "let cm_db = db(v(out_cm))",
          "let sl = -v(out_sl)/v(x_sl)", "let sl_db = db(sl)", "let sl_ph = 180/pi*cph(sl)",
          "wrdata ac.dat ol_db ol_ph lg_db lg_ph psrrp psrrm cm_db sl_db sl_ph",
          f"noise v(out_ol) vin_ol dec {pts} 1 1meg",
          "setplot noise1", "wrdata noise.dat inoise_spectrum",
          ".endc", ".end"]
    return "\n".join(L) + "\n", ["ac_op.dat", "ac.dat", "noise.dat"]


def deck_swing(case, netlist, form="short", subckt="kuwen_amp"):
    step = 0.05 if form == "short" else 0.025
    levels = np.round(np.arange(0.05, case.vdd - 0.05 + 1e-9, step), 4)
    L = header("swing", case, netlist)
    # the shift source moves OUT's DC level while the servo keeps INN at VCM
    L += [f"vin_sw inp_sw 0 dc {VCM} ac 1", "vsh_sw out_sw y_sw dc 0",
          "rs_sw y_sw inn_sw 1G", "cs_sw inn_sw 0 1"]
    L += dut("sw", case, subckt, "inp_sw", "inn_sw", "out_sw")
    L += [".control", "echo level a0_db vout > swing.dat"]
    for v in levels:
        L += [f"alter vsh_sw dc = {v - VCM:.4f}", "op", "let vo = v(out_sw)", 'set vos = "$&vo"',
              "ac lin 1 0.1 0.1", "let a = db(v(out_sw))",
              f'echo {v:.4f} "$&a" "$vos" >> swing.dat']
    L += [".endc", ".end"]
    return "\n".join(L) + "\n", []


def deck_step(case, netlist, form="short", subckt="kuwen_amp"):
    # short form: the lowest and the top code. Every code presents the same feedback factor here
    # (the idle units sit on VCM), so the codes between differ only in the input step's size; the
    # stage's own step bench covers every bank bit (kuwen_pga).
    codes = (1, TOP_CODE) if form == "short" else tuple(range(1, BANK_UNITS + 1))
    L = header("step", case, netlist)
    # slew: unity gain, 0.8 V step both ways
    L += [f"vin_sr inp_sr 0 pulse({VCM - 0.4} {VCM + 0.4} 5u 2n 2n 95u 200u)"]
    L += dut("sr", case, subckt, "inp_sr", "out_sr", "out_sr")
    # settling: the gain stage's network at each code (feedback factor about 1/36 at every code),
    # CMFULL low, STEP_V at the output
    for n in codes:
        g = n / CF_UNITS
        dv = STEP_V / g
        t = f"c{n}"
        L += [f"vin_{t} src_{t} 0 pulse({VCM} {VCM - dv:.6f} 5u 2n 2n 95u 200u)", f"vcmi_{t} inp_{t} 0 dc {VCM}"]
        L += stage_network(t, f"src_{t}", f"inn_{t}", f"out_{t}", n)
        L += dut(t, case, subckt, f"inp_{t}", f"inn_{t}", f"out_{t}", cmfull=False)
    outs = " ".join(["v(out_sr)", "v(inp_sr)"] + [f"v(out_c{n})" for n in codes])
    L += [".control", WRDATA_OPTS.strip(), "tran 20n 200u 0 20n",
          "linearize", f"wrdata step.dat {outs}", ".endc", ".end"]
    return "\n".join(L) + "\n", ["step.dat"]


def deck_thd(case, netlist, form="short", subckt="kuwen_amp", n_code=TOP_CODE):
    g = n_code / CF_UNITS
    amp = 0.4 / g
    L = header("thd", case, netlist)
    L += [f"vin_th src_th 0 dc {VCM} sin({VCM} {amp:.6f} 1k)", f"vcmi_th inp_th 0 dc {VCM}"]
    L += stage_network("th", "src_th", "inn_th", "out_th", n_code)
    L += dut("th", case, subckt, "inp_th", "inn_th", "out_th", cmfull=False)
    L += [".control", WRDATA_OPTS.strip(), "tran 1u 8m 4m 1u", "linearize",
          "wrdata thd.dat v(out_th)", ".endc", ".end"]
    return "\n".join(L) + "\n", ["thd.dat"]


# ---- measurements -----------------------------------------------------------------------------

def measure_ac(res):
    op, ac = res["ac_op.dat"], res["ac.dat"]
    f = ac["frequency"]
    lf = np.log10(f)
    out = {"supply_current": float(op["idd"][0]) * 1e6,
           "open_loop_gain": float(ac["ol_db"][0])}
    fu = 10 ** ms.cross(lf, ac["ol_db"], 0.0)
    out["gbw"] = fu / 1e3
    out["phase_margin"] = 180.0 + ms.at(f, ac["ol_ph"], fu)
    f180 = 10 ** ms.cross(lf, ac["ol_ph"], -180.0)
    out["gain_margin"] = -ms.at(f, ac["ol_db"], f180) if math.isfinite(f180) else float("nan")
    fu_lg = 10 ** ms.cross(lf, ac["lg_db"], 0.0)
    out["loop_gain_crossover"] = fu_lg / 1e3
    out["loop_gain_pm"] = 180.0 + ms.at(f, ac["lg_ph"], fu_lg)
    fu_sl = 10 ** ms.cross(lf, ac["sl_db"], 0.0)
    out["stage_loop_crossover"] = fu_sl / 1e3
    out["phase_margin_stage"] = 180.0 + ms.at(f, ac["sl_ph"], fu_sl)
    out["psrr_plus_1k"] = ms.at(f, ac["psrrp"], 1e3)
    out["psrr_minus_1k"] = ms.at(f, ac["psrrm"], 1e3)
    out["cmrr_1k"] = ms.at(f, ac["ol_db"], 1e3) - ms.at(f, ac["cm_db"], 1e3)
    nz = res["noise.dat"]
    out["input_noise_10k"] = ms.at(nz["frequency"], nz["inoise_spectrum"], 1e4) * 1e9
    out["input_noise_band"] = ms.noise_rms(nz["frequency"], nz["inoise_spectrum"], NOISE_BAND) * 1e6  # uV rms
    return out


def read_swing(path):
    d = np.loadtxt(path, skiprows=1, ndmin=2)
    return {"level": d[:, 0], "a0_db": d[:, 1], "vout": d[:, 2]}


SWING_DROP_DB = 20.0     # swing ends where the open-loop gain has fallen 20 dB below its peak


def measure_swing(res):
    sw = read_swing(res["_dir"] / "swing.dat")
    a, v = sw["a0_db"], sw["vout"]
    ipk = int(np.argmax(a))
    thr = a[ipk] - SWING_DROP_DB
    lo, hi = v[0], v[-1]
    for i in range(ipk, 0, -1):
        if a[i - 1] < thr:
            lo = v[i - 1] + (thr - a[i - 1]) * (v[i] - v[i - 1]) / (a[i] - a[i - 1])
            break
    for i in range(ipk, len(a) - 1):
        if a[i + 1] < thr:
            hi = v[i] + (thr - a[i]) * (v[i + 1] - v[i]) / (a[i + 1] - a[i])
            break
    return {"output_swing_low": float(lo), "output_swing_high": float(hi)}


def measure_step(res):
    d = res["step.dat"]
    t = d["time"]
    out = {}
    v = d["v(out_sr)"]
    lo, hi = VCM - 0.4, VCM + 0.4
    def slope(t0, t1, rising):
        w = (t >= t0) & (t < t1)
        a, b = (lo + 0.2 * 0.8, lo + 0.8 * 0.8) if rising else (hi - 0.2 * 0.8, hi - 0.8 * 0.8)
        ta, tb = ms.cross(t[w], v[w], a), ms.cross(t[w], v[w], b)
        return 0.6 * 0.8 / (tb - ta) * 1e-6
    out["slew_up"] = slope(5e-6, 100e-6, True)
    out["slew_down"] = slope(100e-6, 200e-6, False)
    out["slew_rate"] = min(out["slew_up"], out["slew_down"])
    codes = {}
    for k in d:
        m = re.match(r"v\(out_c(\d+)\)", k)
        if m:
            vv = d[k]
            codes[int(m.group(1))] = max(ms.settle(t, vv, 5e-6, 100e-6), ms.settle(t, vv, 100e-6, 200e-6)) * 1e6
    out["settling_by_code"] = codes
    out["settling_1pct"] = max(codes.values())
    return out


def measure_thd(res):
    return ms.thd_fit(res["thd.dat"]["v(out_th)"])


def deck_mc(case, netlist, n, seed, subckt="kuwen_amp", with_ac=True):
    """n independent copies, each with its own mismatch draw: unity-gain buffers for the offset
    and, with with_ac, servo-held open loops into 20 pF for the phase margin."""
    L = header(f"mc seed {seed}", case, netlist, seed=seed)
    for i in range(n):
        L += [f"vin_b{i} inp_b{i} 0 dc {VCM}"]
        L += dut(f"b{i}", case, subckt, f"inp_b{i}", f"out_b{i}", f"out_b{i}", load=False)
        if with_ac:
            L += [f"vin_o{i} inp_o{i} 0 dc {VCM} ac 1", f"rs_o{i} out_o{i} inn_o{i} 1G",
                  f"cs_o{i} inn_o{i} 0 1"]
            L += dut(f"o{i}", case, subckt, f"inp_o{i}", f"inn_o{i}", f"out_o{i}")
    offs = " ".join(f"off{i}" for i in range(n))
    L += [".control", WRDATA_OPTS.strip(), "op"]
    L += [f"let off{i} = v(out_b{i}) - {VCM}" for i in range(n)]
    L += [f"wrdata mc_off.dat {offs}"]
    if with_ac:
        L += ["ac dec 20 10 10meg"]
        L += [f"let g{i} = db(v(out_o{i}))\nlet p{i} = 180/pi*cph(v(out_o{i}))" for i in range(n)]
        L += ["wrdata mc_ac.dat " + " ".join(f"g{i} p{i}" for i in range(n))]
    L += [".endc", ".end"]
    return "\n".join(L) + "\n", ["mc_off.dat"] + (["mc_ac.dat"] if with_ac else [])


def measure_mc(res, n):
    off = [float(res["mc_off.dat"][f"off{i}"][0]) * 1e3 for i in range(n)]      # mV
    pm = []
    if "mc_ac.dat" in res:
        ac = res["mc_ac.dat"]
        f = ac["frequency"]
        for i in range(n):
            fu = 10 ** ms.cross(np.log10(f), ac[f"g{i}"], 0.0)
            pm.append(180.0 + ms.at(f, ac[f"p{i}"], fu))
    return {"offset_mV": off, "phase_margin": pm}


def mc_figures(samples, rows):
    """offset_sigma: the spread of the unity-gain buffers' output offsets; phase_margin: the worst
    copy (its row's other records are the corners)."""
    out = []
    off = np.array(samples["offset_mV"])
    if "offset_sigma" in rows and len(off) > 1:
        sd = float(off.std(ddof=1))
        lim = rows["offset_sigma"]["limit"]["max"]
        out.append(("offset_sigma", sd, dict(mean=float(off.mean()), sigma=sd, worst=float(np.abs(off).max()),
                                             yield_=float(np.mean(np.abs(off) <= 3 * lim)))))
    pm = np.array(samples.get("phase_margin", []))
    if "phase_margin" in rows and len(pm) > 1:
        lim = rows["phase_margin"]["limit"]["min"]
        out.append(("phase_margin", float(pm.min()), dict(mean=float(pm.mean()), sigma=float(pm.std(ddof=1)),
                                                          worst=float(pm.min()),
                                                          yield_=float(np.mean(pm >= lim)))))
    return out


BENCHES = {"ac": Bench(deck_ac, measure_ac), "swing": Bench(deck_swing, measure_swing),
           "step": Bench(deck_step, measure_step), "thd": Bench(deck_thd, measure_thd)}
MC = MonteCarlo(deck_mc, measure_mc, mc_figures, chunk=10, ci_samples=30, full_samples=300, unit="copies")


OPDEV = ("M1", "M2", "M3", "M4", "M5A", "M5B", "M7B", "ML", "MF")


def deck_opdev(case, netlist, models: dict, subckt="kuwen_amp"):
    """Operating point of the signal-path devices (schematic view), for the hand cross-checks."""
    L = header("opdev", case, netlist)
    L += [f"vin_op inp_op 0 dc {VCM}"]
    L += dut("op", case, subckt, "inp_op", "out_op", "out_op", load=False)
    L += [".control", WRDATA_OPTS.strip(), "op"]
    names = []
    for d in OPDEV:
        for q in ("gm", "gds", "id"):
            L.append(f"let {d.lower()}_{q} = @m.x_op.x{d.lower()}.msky130_fd_pr__{models[d]}[{q}]")
            names.append(f"{d.lower()}_{q}")
    L += ["wrdata opdev.dat " + " ".join(names), ".endc", ".end"]
    return "\n".join(L) + "\n", ["opdev.dat"]


def psrr_lecture_check(op: dict):
    """The lecture's two-stage PSRR+ and PSRR- at DC (refs/settling-psrr-feedback-lecture.txt:139,
    :147) with stage I = our input stage and stage II = node 1 to the output: gmII is the effective
    transconductance from node 1 (gm2/gp2 gmL + gmf2), gds6 the device from VDD to the output (ML),
    gds7 the one to VSS (MF)."""
    g = lambda d, q: float(op[f"{d.lower()}_{q}"][0])
    gmI = g("M2", "gm")
    GI = g("M2", "gds") + g("M4", "gds")
    gm2, gp2 = g("M5A", "gm") / 2, g("M7B", "gm") + g("M7B", "gds") + g("M5B", "gds")
    gmII = gm2 / gp2 * g("ML", "gm") + g("MF", "gm")
    plus = 20 * math.log10(gmI * gmII / (GI * g("ML", "gds")))
    minus = 20 * math.log10(gmI * gmII / (GI * g("MF", "gds")))
    return {"psrr_plus_dc_lecture": plus, "psrr_minus_dc_lecture": minus}
