"""Hdl21 generator of `kuwen_comp`: a clocked StrongARM comparator (NMOS input pair) with a NAND SR
latch and an output inverter, so the decision taken at CLK's rising edge is held, rail to rail,
until the next rising edge. Sizes from params.yaml beside this file.

  kuwen_comp VDD VSS CLK INP INN OUT     OUT = 1 when INP > INN at CLK's rising edge

CLK high evaluates (tail on); CLK low resets the StrongARM's outputs DP and DN and the pair's
drains X and Y to VDD, while the SR latch holds the last decision."""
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
    # StrongARM: INP > INN discharges X faster than Y, so DN falls and DP stays high
    b.mos("MTAIL", d["MTAIL"], "tail", "CLK", "VSS", "VSS")
    b.mos("MINP", d["MIN"], "x", "INP", "tail", "VSS")
    b.mos("MINN", d["MIN"], "y", "INN", "tail", "VSS")
    b.mos("MLNA", d["MLN"], "dn", "dp", "x", "VSS")
    b.mos("MLNB", d["MLN"], "dp", "dn", "y", "VSS")
    b.mos("MLPA", d["MLP"], "dn", "dp", "VDD", "VDD")
    b.mos("MLPB", d["MLP"], "dp", "dn", "VDD", "VDD")
    b.mos("MRDN", d["MRST"], "dn", "CLK", "VDD", "VDD")
    b.mos("MRDP", d["MRST"], "dp", "CLK", "VDD", "VDD")
    b.mos("MRX", d["MRST"], "x", "CLK", "VDD", "VDD")
    b.mos("MRY", d["MRST"], "y", "CLK", "VDD", "VDD")
    # SR latch of two NANDs: DN low (INP won) sets q, DP low resets it; both high (reset) holds.
    # Each of DN and DP drives one NAND input: the StrongARM sees equal loads on its two outputs.
    for gate, a, fb, out in (("S", "dn", "qb", "q"), ("R", "dp", "q", "qb")):
        b.mos(f"M{gate}PA", d["MNP"], out, a, "VDD", "VDD")
        b.mos(f"M{gate}PB", d["MNP"], out, fb, "VDD", "VDD")
        b.mos(f"M{gate}NA", d["MNN"], out, a, f"s{gate.lower()}", "VSS")
        b.mos(f"M{gate}NB", d["MNN"], f"s{gate.lower()}", fb, "VSS", "VSS")
    # output inverter from qb: OUT = q, buffered, and the latch's q side loaded like its qb side
    # by one gate more only (the NAND on qb sees q's load plus nothing of the pin)
    b.mos("MOP", d["MNP"], "OUT", "qb", "VDD", "VDD")
    b.mos("MON", d["MNN"], "OUT", "qb", "VSS", "VSS")
    return b.m


def write_netlist(path=NET) -> Path:
    check_kit_only(netlist(comparator(load_params()), path), path)
    return path
