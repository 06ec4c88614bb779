"""The amplifier's CACE testbench templates: xschem schematics in which CACE substitutes its
conditions (CACE{corner}, CACE{temperature}, CACE{vdd}) and the netlist under test
(CACE{DUT_path}, schematic or extracted). Drawn by kuwen/cace_export.py (`make cace`) into
cace/templates/kuwen_amp/.

Each is the circuit of one of benches.py's decks (`ac`; the slew copy of `step`), same values (VCM,
IBIAS, CMFULL high as benches.dut ties it for the op-amp's own rows, the 20 pF hold capacitor of
16 kit MiM squares with its bottom-plate capacitance, the 1 Gohm / 1 F DC servo, 10 points a decade
from 0.1 Hz), with ngspice `meas` doing what benches.measure_ac does in Python; each writes its
figures in SI units (CACE converts them to the spec's units) to the file CACE reads.
"""
from kuwen import bench, pdk
from kuwen.bench import VCM

from . import design

POINTS = 10               # per decade: benches.deck_ac's short form
TSTEP = 20e-9             # s: benches.deck_step's transient step
SLEW_SPAN = 0.6 * 0.8     # V: 20 % to 80 % of the 0.8 V step
# results that are not spec rows themselves but are held to one (CACE checks them against its limit)
HELD_TO = {"slew_up": "slew_rate", "slew_down": "slew_rate"}


def _dut(t, inp, inn, out, vdd_ac=0, vss_ac=0):
    """One DUT copy as benches.dut draws it: own supplies, IBIAS source, 20 pF MiM load, and CMFULL
    on its VDD (all nine Cm squares: the op-amp alone, whose rows these templates measure)."""
    side = bench.CL_SIDE
    return [
        ("vsource.sym", {"name": f"Vdd_{t}", "value": f"dc CACE{{vdd}} ac {vdd_ac}"}, [f"vdd_{t}", "0"]),
        ("vsource.sym", {"name": f"Vss_{t}", "value": f"dc 0 ac {vss_ac}"}, [f"vss_{t}", "0"]),
        ("isource.sym", {"name": f"Ib_{t}", "value": f"dc {design.DEFAULT.ibias:g}"}, [f"vdd_{t}", f"ib_{t}"]),
        ("kuwen_amp.sym", {"name": f"x_{t}"}, [f"vdd_{t}", f"vss_{t}", inp, inn, out, f"ib_{t}", f"vdd_{t}"]),
        ("sky130_fd_pr/cap_mim_m3_1.sym", {"name": f"CL_{t}", "model": "cap_mim_m3_1", "W": side, "L": side,
                                            "MF": bench.CL_UNITS, "spiceprefix": "X"}, [out, f"cb_{t}"]),
        ("vsource.sym", {"name": f"Vcb_{t}", "value": "dc 0"}, [f"cb_{t}", "0"]),
        ("capa.sym", {"name": f"Cbp_{t}", "value": f"{bench.bottom_plate_cap(side) * bench.CL_UNITS:.4e}"},
         [f"cb_{t}", "0"]),
    ]


def _open_loop(t, ac=1):
    """Open loop with the DC servo: INN follows OUT through 1 Gohm into 1 F, only at DC."""
    return [("vsource.sym", {"name": f"Vin_{t}", "value": f"dc {VCM} ac {ac}"}, [f"inp_{t}", "0"]),
            ("res.sym", {"name": f"Rs_{t}", "value": "1G"}, [f"out_{t}", f"inn_{t}"]),
            ("capa.sym", {"name": f"Cs_{t}", "value": "1"}, [f"inn_{t}", "0"])] + \
        _dut(t, f"inp_{t}", f"inn_{t}", f"out_{t}")


def _head():
    rel = pdk.model_lib().relative_to(pdk.pdk_root())
    return [f".lib CACE{{PDK_ROOT}}/CACE{{PDK}}/{rel} CACE{{corner}}", ".temp CACE{temperature}",
            ".include CACE{DUT_path}"]


OUT = "CACE{simpath}/CACE{filename}_CACE{N}.data"


def templates() -> dict:
    """{template file: (items, code text, [result variables in file order], Kuwen bench it mirrors)}."""
    out = {}
    out["kuwen_amp_supply.sch"] = (_open_loop("ol"), "\n".join(_head() + [
        ".control", "op", "let idd = -i(Vdd_ol)", f"echo $&idd > {OUT}", ".endc"]),
        ["supply_current"], "ac")
    out["kuwen_amp_open_loop.sch"] = (_open_loop("ol"), "\n".join(_head() + [
        ".control", f"ac dec {POINTS} 0.1 100meg",
        "let gdb = db(v(out_ol))", "let ph = 180/pi*cph(v(out_ol))",
        "meas ac a0 find gdb at=0.1", "meas ac fu when gdb=0", "meas ac phu find ph when gdb=0",
        "let pm = 180 + phu",
        f"echo $&a0 $&fu $&pm > {OUT}", ".endc"]),
        ["open_loop_gain", "gbw", "phase_margin"], "ac")
    psrr = []
    for t, a, b in (("pp", 1, 0), ("pm", 0, 1)):
        psrr += [("vsource.sym", {"name": f"Vin_{t}", "value": f"dc {VCM}"}, [f"inp_{t}", "0"])]
        psrr += _dut(t, f"inp_{t}", f"out_{t}", f"out_{t}", vdd_ac=a, vss_ac=b)
    out["kuwen_amp_psrr.sch"] = (psrr, "\n".join(_head() + [
        ".control", f"ac dec {POINTS} 0.1 100meg",
        "let psrrp = -db(v(out_pp))", "let psrrm = -db(v(out_pm))",
        "meas ac psrrp_1k find psrrp at=1e3", "meas ac psrrm_1k find psrrm at=1e3",
        f"echo $&psrrp_1k $&psrrm_1k > {OUT}", ".endc"]),
        ["psrr_plus_1k", "psrr_minus_1k"], "ac")
    out["kuwen_amp_noise.sch"] = (_open_loop("ol"), "\n".join(_head() + [
        ".control", f"noise v(out_ol) Vin_ol dec {POINTS} 1 1meg", "setplot noise1",
        # ngspice's meas has no noise analysis: 10 kHz is point POINTS * 4 of the sweep from 1 Hz
        f"let vn = inoise_spectrum[{4 * POINTS}]", f"let f_vn = frequency[{4 * POINTS}]",
        f"echo $&vn $&f_vn > {OUT}", ".endc"]),
        ["input_noise_10k", None], "ac")
    # slew: benches.deck_step's unity-gain copy, 0.8 V steps both ways, 20 %-80 % of the step
    lo, hi = VCM - 0.4, VCM + 0.4
    items = [("vsource.sym", {"name": "Vin_sr", "value": f"pulse({lo:g} {hi:g} 5u 2n 2n 95u 200u)"},
              ["inp_sr", "0"])] + _dut("sr", "inp_sr", "out_sr", "out_sr")
    a_up, b_up = lo + 0.2 * 0.8, lo + 0.2 * 0.8 + SLEW_SPAN
    a_dn, b_dn = hi - 0.2 * 0.8, hi - 0.2 * 0.8 - SLEW_SPAN
    out["kuwen_amp_slew.sch"] = (items, "\n".join(_head() + [
        ".control", f"tran {TSTEP:g} 200u 0 {TSTEP:g}",
        f"meas tran tu1 when v(out_sr)={a_up:g} rise=1 from=5u", f"meas tran tu2 when v(out_sr)={b_up:g} rise=1 from=5u",
        f"meas tran td1 when v(out_sr)={a_dn:g} fall=1 from=100u", f"meas tran td2 when v(out_sr)={b_dn:g} fall=1 from=100u",
        f"let sr_up = {b_up - a_up:g} / (tu2 - tu1)", f"let sr_dn = {a_dn - b_dn:g} / (td2 - td1)",
        f"echo $&sr_up $&sr_dn > {OUT}", ".endc"]),
        ["slew_up", "slew_down"], "step")
    return out


def tolerance(result, ours):
    """How far CACE's figure may lie from Kuwen's, from the benches themselves: ('rel' or 'abs',
    amount), or None to use the frequency grid's (kuwen.views.cace_run). Slew: both interpolate
    the 20 % and 80 % crossings linearly, Kuwen on the 20 ns grid it linearizes to and CACE on
    ngspice's own time points, so each crossing may move by a step: 2 steps over the rise."""
    if result in ("slew_up", "slew_down"):
        return ("rel", 2 * TSTEP / (SLEW_SPAN / (ours * 1e6)))
    return None
