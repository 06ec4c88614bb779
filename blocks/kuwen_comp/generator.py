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


def write_netlist(path=NET) -> Path:
    check_kit_only(netlist(comparator(load_params()), path), path)
    return path
