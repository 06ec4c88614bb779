"""Hdl21 generator of the closed-loop gain stage `kuwen_pga`.

kuwen_pga  VDD VSS VIN OUT G0 G1 G2 G3 G4 G5
  - kuwen_amp in inverting capacitive feedback: Cin = sum of the selected binary bank groups
    (1, 2, 4, 8, 16, 32 unit squares of cap_mim_m3_1), Cf = 2 units: gain n/2, n = 1..63, -6 to
    +29.96 dB (kuwen/gain_plan.py; the brief's 0-30 dB in 6 dB steps at n = 2, 4, 8, 16, 32, 63).  A deselected group's bottom plate goes to VCM instead of VIN,
    so the loading of the summing node, hence the loop's feedback factor, is the same at every code.
  - DC feedback: pseudo-resistor across Cf (series pairs of diode-connected pfets), which sets the
    summing node to the output's DC and gives a high-pass corner far below the OOK band.
  - VCM: PTAT current into res_xhigh_po over a pnp, decoupled by MiM; it feeds INP through a
    pseudo-resistor filter and, through a unity-gain OTA, the idle plates.
  - Bias: kuwen_ptat, a delta-VBE/R PTAT core (pnp_05v5 1:8, res_xhigh_po) with start-up, whose
    PMOS mirror sources IBIAS into the amplifier.
Sizes come from params.yaml beside this file (the PTAT's from blocks/kuwen_ptat/params.yaml).
"""
from pathlib import Path

import hdl21 as h
import yaml

from blocks.kuwen_amp import generator as amp_gen
from blocks.kuwen_ptat import generator as ptat_gen
from kuwen import BUILD
from kuwen.hdl import ModuleBuilder, check_kit_only, netlist

PARAMS = Path(__file__).with_name("params.yaml")
NET = BUILD / "netlist" / "kuwen_pga.spice"
BITS = 6
PORTS = ("VDD", "VSS", "VIN", "OUT") + tuple(f"G{i}" for i in range(BITS))

def load_params(path=PARAMS) -> dict:
    return yaml.safe_load(path.read_text())


def pga(p: dict, amp_module: h.Module) -> h.Module:
    b = ModuleBuilder("kuwen_pga", PORTS)
    d = p["devices"]
    side = p["cu_side"]
    # bias and reference
    bias = ptat_gen.ptat(ptat_gen.load_params())
    b.m.add(bias()(VDD=b.net("VDD"), VSS=b.net("VSS"), IOUT=b.net("ibias"), IVCM=b.net("vcm")),
            name="XBIAS")
    # VCM = a PTAT copy into a res_xhigh_po string over a pnp_05v5 diode: I R rises with
    # temperature and the VBE falls, so VCM stays near mid-supply over -20..85 C (a PTAT
    # VCM alone rose to 1.09 V at ss 85 C, where the input pair's tail source left saturation and
    # PSRR+ fell to 45 dB). Both are referred to VSS, so supply ripple does not reach INP (a divider
    # from VDD put half the ripple there: PSRR+ of 6 dB).
    n = p["vcm"]["segments"]
    chain = ["vcm"] + [f"vr{i}" for i in range(1, n)] + ["vdio"]
    for i in range(n):
        b.res(f"RV{i}", chain[i], chain[i + 1], p["vcm"]["w"], p["vcm"]["l"])
    b.pnp("QV", "VSS", "VSS", "vdio", p["vcm"]["pnp_units"])
    for i in range(p["vcm"]["decap_units"]):
        b.mim(f"CD{i}", "vcm", "VSS", side)
    # INP takes VCM through a pseudo-resistor into a MiM: a sub-hertz low-pass, so what supply
    # ripple the PTAT core lets onto VCM (about 0.2 V/V) never reaches the input. The idle bank
    # plates stay on the unfiltered VCM, so code changes do not kick the filtered node.
    b.mos("MRV0", d["MR"], "vcmx", "vcmx", "vcm", "vcmx")
    b.mos("MRV1", d["MR"], "vcmx", "vcmx", "vcmf", "vcmx")
    for i in range(p["vcm"]["filter_units"]):
        b.mim(f"CV{i}", "vcmf", "VSS", side)
    # amplifier, its compensation select low: one 0.98 pF Cm square, for this loop's feedback factor
    # of Cf/(Cf + 63 units + Cpar), about 1/36 at every code (blocks/kuwen_amp/hand/loop.py)
    b.m.add(amp_module()(VDD=b.net("VDD"), VSS=b.net("VSS"), INP=b.net("vcmf"), INN=b.net("sum"),
                         OUT=b.net("OUT"), IBIAS=b.net("ibias"), CMFULL=b.net("VSS")), name="XAMP")
    # feedback capacitor and pseudo-resistor
    for i in range(p["cf_units"]):
        b.mim(f"CF{i}", "sum", "OUT", side)
    chain = ["sum"] + [f"pr{i}" for i in range(1, 2 * p["pseudo_pairs"])] + ["OUT"]
    for i in range(2 * p["pseudo_pairs"]):
        a, c = chain[i], chain[i + 1]
        # alternate orientation: each pfet has gate and body on the node nearer the middle of its pair
        if i % 2 == 0:
            b.mos(f"MR{i}", d["MR"], c, c, a, c)
        else:
            b.mos(f"MR{i}", d["MR"], a, a, c, a)
    # VCM buffer for the idle plates. The idle plates keep the loop's feedback factor the same at
    # every code only if their node is an AC ground: on the VCM string itself (0.48 MOhm, 1 pF) an
    # input step's kick through the 62 idle units of code 1 came back with R (Cidle + Cd) = 3 us,
    # times Cidle/Cf = 31 at the output: code 1 settled in 19.7 us, code 63 (no idle plates) in 6.9.
    # A unity-gain OTA holds it: code 1 then settled in 5-7 us over the CI cases. Its tail is 2 uA
    # (params.yaml vcm_buffer: the charge of a code change onto this node sets its size). The filtered INP
    # node was no AC ground either: idle plates there parked the charge of a code change on INP's
    # filter, and the output never took the new gain.
    buf = p["vcm_buffer"]
    for i in range(buf["tail_units"]):
        b.mos(f"MBT{i}", d["MBT"], "btail", "ibias", "VSS", "VSS")
    b.mos("MBN1", d["MBN"], "bpm", "vcm", "btail", "VSS")
    b.mos("MBN2", d["MBN"], "vcmb", "vcmb", "btail", "VSS")
    b.mos("MBP1", d["MBP"], "bpm", "bpm", "VDD", "VDD")
    b.mos("MBP2", d["MBP"], "vcmb", "bpm", "VDD", "VDD")
    # binary input bank with its switches
    for k in range(BITS):
        g, gb, bot = f"G{k}", f"g{k}b", f"bot{k}"
        b.mos(f"MI{k}N", d["INVN"], gb, g, "VSS", "VSS")
        b.mos(f"MI{k}P", d["INVP"], gb, g, "VDD", "VDD")
        b.mos(f"MS{k}N", d["SWN"], bot, g, "VIN", "VSS")      # to VIN when Gk = 1
        b.mos(f"MS{k}P", d["SWP"], bot, gb, "VIN", "VDD")
        b.mos(f"MC{k}N", d["SWN"], bot, gb, "vcmb", "VSS")    # to the buffered VCM when Gk = 0
        b.mos(f"MC{k}P", d["SWP"], bot, g, "vcmb", "VDD")
        for u in range(2 ** k):
            b.mim(f"CI{k}_{u}", "sum", bot, side)              # top plate on the summing node
    return b.m


def build(params=None, amp_params=None):
    p = params or load_params()
    a = amp_gen.amp(amp_params or amp_gen.load_params("smffc"))
    return pga(p, a), a


def write_netlist(path=NET):
    """build/netlist/kuwen_pga.spice: the stage with the amplifier and the PTAT as subcircuits."""
    m, _ = build()
    check_kit_only(netlist(m, path), path)
    return path
