"""Hdl21 generator of `kuwen_comp`: a clocked StrongARM comparator with a PMOS input pair, two
buffer inverters, a NAND SR latch and an output inverter, so that the
decision taken at CLK's rising edge is held, rail to rail, until the next rising edge. Sizes from
params.yaml beside this file; the reasons for the topology are in README.md.

  kuwen_comp VDD VSS CLK INP INN OUT     OUT = 1 when INP > INN at CLK's rising edge

CLK low (CLKB high) resets the StrongARM's outputs DN, DP and the pair's drains X, Y to VSS and
holds the tail switch off, while the SR latch keeps the last decision; CLK high turns it on. No
current flows but while nodes charge: no bias. The input pair is PMOS so that the channel charge it takes while it conducts pushes the inputs up, never down: the
detector's OUT is a peak hold whose charger restores a node pulled down but never one pushed up,
so an NMOS pair's kick would be ratcheted into the held peak every clock (README, kickback)."""
from pathlib import Path

import hdl21 as h
import yaml

from kuwen import BUILD
from kuwen.hdl import ModuleBuilder, check_kit_only, netlist

PARAMS = Path(__file__).with_name("params.yaml")
PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUT")
NET = BUILD / "netlist" / "kuwen_comp.spice"


def load_params(path=PARAMS) -> dict:
    return yaml.safe_load(path.read_text())


def comparator(p: dict) -> h.Module:
    b = ModuleBuilder("kuwen_comp", PORTS)
    d = p["devices"]
    # CLKB for the resets and the tail switch
    b.mos("MCKP", d["MNP"], "clkb", "CLK", "VDD", "VDD")
    b.mos("MCKN", d["MNN"], "clkb", "CLK", "VSS", "VSS")
    b.mos("MTAIL", d["MTAIL"], "tail", "clkb", "VDD", "VDD")
    # StrongARM, PMOS input: INP below INN charges X faster than Y, so DN rises and DP stays low;
    # INP above INN raises DP
    b.mos("MINP", d["MIN"], "x", "INP", "tail", "VDD")
    b.mos("MINN", d["MIN"], "y", "INN", "tail", "VDD")
    b.mos("MLPA", d["MLP"], "dn", "dp", "x", "VDD")
    b.mos("MLPB", d["MLP"], "dp", "dn", "y", "VDD")
    b.mos("MLNA", d["MLN"], "dn", "dp", "VSS", "VSS")
    b.mos("MLNB", d["MLN"], "dp", "dn", "VSS", "VSS")
    b.mos("MRDN", d["MRST"], "dn", "clkb", "VSS", "VSS")
    b.mos("MRDP", d["MRST"], "dp", "clkb", "VSS", "VSS")
    b.mos("MRX", d["MRST"], "x", "clkb", "VSS", "VSS")
    b.mos("MRY", d["MRST"], "y", "clkb", "VSS", "VSS")
    # DN and DP each drive one inverter, the inverters a NAND SR latch. At the rising edge DN and
    # DP are both at VSS and both inverters' outputs high whatever the last decision was, so the
    # StrongARM sees the same load on its two outputs every time. The inverters switch high
    # (params: strong PMOS, weak NMOS), above the level to which DN and DP rise together before
    # the latch regenerates: until one of them has won neither inverter moves, and the latch's
    # state cannot reach back through their Miller capacitance into the decision. (A latch driven
    # from DN and DP directly gave the comparator a memory of more than 1 mV: it alternated its
    # decisions on a staircase.)
    b.mos("MBNP", d["MBP2"], "rn", "dn", "VDD", "VDD")
    b.mos("MBNN", d["MBN2"], "rn", "dn", "VSS", "VSS")
    b.mos("MBPP", d["MBP2"], "sn", "dp", "VDD", "VDD")
    b.mos("MBPN", d["MBN2"], "sn", "dp", "VSS", "VSS")
    # NAND latch: SN low (INP won) sets q, RN low resets it, both high (reset phase) hold
    for gate, a, fb, out in (("S", "sn", "qb", "q"), ("R", "rn", "q", "qb")):
        b.mos(f"M{gate}PA", d["MNP"], out, a, "VDD", "VDD")
        b.mos(f"M{gate}PB", d["MNP"], out, fb, "VDD", "VDD")
        b.mos(f"M{gate}NA", d["MNN"], out, a, f"n{gate.lower()}", "VSS")
        b.mos(f"M{gate}NB", d["MNN"], f"n{gate.lower()}", fb, "VSS", "VSS")
    # output inverter from qb: OUT = q, buffered, so the pin's load is not on the latch
    b.mos("MOP", d["MNP"], "OUT", "qb", "VDD", "VDD")
    b.mos("MON", d["MNN"], "OUT", "qb", "VSS", "VSS")
    return b.m


REF_PORTS = ("VDD", "VSS", "IREF", "REF", "VTH", "VTL", "VTM")


def reference(p: dict) -> h.Module:
    """kuwen_compref VDD VSS IREF REF VTH VTL VTM: the comparators' thresholds on top of the
    detector's zero level REF, which may carry no DC current (kuwen_envdet contract).

    A 5-transistor OTA in unity gain buffers REF onto vtb, the foot of a string of equal
    res_xhigh_po units; the taps are counts of units above it: VTM (the slicer's mid-level) at 10,
    VTL at 17, VTH at 24, the top (params.yaml taps). The string current I is a PTAT copy from the
    tile's kuwen_ptat (2 x IREF) sourced straight into VTH (no mirror of this cell between it and the
    string); an NMOS copy of IREF (x2 = ISTR) sinks the same current out of vtb, so the OTA carries
    only the copies' mismatch, not the string current. I Ru is VT ln 8 times a resistor ratio:
    PTAT (README, temperature)."""
    r = p["reference"]
    d = r["devices"]
    taps = r["taps"]
    if set(taps) != {"VTM", "VTL", "VTH"} or taps["VTH"] != r["units"] or \
            not 0 < taps["VTM"] < taps["VTL"] < taps["VTH"]:
        raise ValueError(f"kuwen_compref taps {taps}: VTM < VTL < VTH = units ({r['units']}) expected")
    b = ModuleBuilder("kuwen_compref", REF_PORTS)
    # bias: IREF into the diode; copies sink the string current at the string's foot and bias the tail
    b.mos("MRB", d["MRB"], "IREF", "IREF", "VSS", "VSS")
    b.mos("MRS", d["MRS"], "vtb", "IREF", "VSS", "VSS")
    b.mos("MRT", d["MRT"], "ot", "IREF", "VSS", "VSS")
    # OTA: REF on MA1, the string's foot fed back on MA2; the mirror's copy drives it
    b.mos("MA1", d["MA"], "om", "REF", "ot", "VSS")
    b.mos("MA2", d["MA"], "vtb", "vtb", "ot", "VSS")
    b.mos("MM1", d["MM"], "om", "om", "VDD", "VDD")
    b.mos("MM2", d["MM"], "vtb", "om", "VDD", "VDD")
    # string: units of one size, so the thresholds' and the slicer's ratios (10 : 17 : 24) are counts
    nodes = string_nodes(r)
    for k in range(len(nodes) - 1):
        b.res(f"RU{k}", nodes[k + 1], nodes[k], r["unit_r"]["w"], r["unit_r"]["l"])
    return b.m


def string_nodes(r: dict) -> list:
    """The string's nodes from its foot (vtb) to its top (VTH): taps by name, s<k> between."""
    by_count = {v: k for k, v in r["taps"].items()}
    return ["vtb"] + [by_count.get(k, f"s{k}") for k in range(1, r["units"] + 1)]


def write_netlist(path=NET) -> Path:
    """Both cells in one file: the comparator and the reference string."""
    p = load_params()
    text = netlist(comparator(p), path) + netlist(reference(p), path.with_name("kuwen_compref.spice"))
    path.write_text(text)
    check_kit_only(text, path)
    return path
