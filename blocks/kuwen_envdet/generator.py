"""Hdl21 generator of `kuwen_envdet`, the envelope (level) detector of the AGC (README.md).

kuwen_envdet VDD VSS VIN IBIAS RST OUT REF
  - peak detector: a five-transistor OTA (nfet pair, pfet mirror) compares VIN with OUT; its output
    drives the gate of a pfet switch that, in series with a pfet current source, charges the hold
    capacitor C_H on OUT whenever VIN is above OUT. Nothing discharges C_H but RST: OUT is the largest
    VIN since the last reset.
  - reset: an nfet from OUT to VSS, gate RST.
  - zero-signal replica: REF is VIN through a pseudo-resistor (back-to-back pfet pairs) onto C_R, a
    low-pass of seconds: the mean of VIN, which is OUT's value at zero input.
  - bias: IBIAS (a PTAT copy from the tile) into a diode; the OTA's tail and the charger's bias
    branch mirror it 1:1.
Sizes from params.yaml beside this file.
"""
from pathlib import Path

import hdl21 as h
import yaml

from kuwen import BUILD
from kuwen.hdl import ModuleBuilder, check_kit_only, netlist

PARAMS = Path(__file__).with_name("params.yaml")
PORTS = ("VDD", "VSS", "VIN", "IBIAS", "RST", "OUT", "REF")
NET = BUILD / "netlist" / "kuwen_envdet.spice"


def load_params(path=PARAMS) -> dict:
    return yaml.safe_load(path.read_text())


def envdet(p: dict) -> h.Module:
    b = ModuleBuilder("kuwen_envdet", PORTS)
    d = p["devices"]
    # bias: IBIAS into MB's diode; MT (OTA tail) and MNB (charger bias) mirror it
    b.mos("MB", d["MB"], "IBIAS", "IBIAS", "VSS", "VSS")
    b.mos("MT", d["MT"], "tail", "IBIAS", "VSS", "VSS")
    b.mos("MNB", d["MNB"], "vbp", "IBIAS", "VSS", "VSS")
    b.mos("MPB", d["MPB"], "vbp", "vbp", "VDD", "VDD")
    # OTA: MI1 (gate OUT) on the mirror's diode side, MI2 (gate VIN) on the output side, so its
    # output x falls when VIN rises above OUT and turns the charger's switch on
    b.mos("MI1", d["MI"], "dl", "OUT", "tail", "VSS")
    b.mos("MI2", d["MI"], "x", "VIN", "tail", "VSS")
    b.mos("ML1", d["ML"], "dl", "dl", "VDD", "VDD")
    b.mos("ML2", d["ML"], "x", "dl", "VDD", "VDD")
    # charger: a current source (bounds the charging current, hence the overshoot while the OTA
    # turns the switch off) and the switch
    b.mos("MCS", d["MCS"], "cs", "vbp", "VDD", "VDD")
    b.mos("MSW", d["MSW"], "OUT", "x", "cs", "VDD")
    # reset: two nfets in series, so that their off-state leakage (the stack's middle node rises
    # and turns the lower one harder off) does not droop OUT at 85 C on fast-nfet corners (one
    # device drooped 0.23 dB over the zero run at sf 85 C)
    b.mos("MRST1", d["MRST"], "OUT", "RST", "rs", "VSS")
    b.mos("MRST2", d["MRST"], "rs", "RST", "VSS", "VSS")
    for i in range(p["c_hold"]["units"]):
        b.mim(f"CH{i}", "OUT", "VSS", p["c_hold"]["side"])
    # REF: pseudo-resistor from VIN onto C_R; each pfet has gate and body on the node nearer the
    # middle of its pair, as in the gain stage's feedback (odd-symmetric, so a balanced swing across
    # it moves no net charge onto C_R)
    n = 2 * p["pseudo_pairs"]
    chain = ["VIN"] + [f"pr{i}" for i in range(1, n)] + ["REF"]
    for i in range(n):
        a, c = chain[i], chain[i + 1]
        if i % 2 == 0:
            b.mos(f"MR{i}", d["MR"], c, c, a, c)
        else:
            b.mos(f"MR{i}", d["MR"], a, a, c, a)
    for i in range(p["c_ref"]["units"]):
        b.mim(f"CR{i}", "REF", "VSS", p["c_ref"]["side"])
    return b.m


def build(params=None):
    return envdet(params or load_params())


def write_netlist(path=NET) -> Path:
    check_kit_only(netlist(build(), path), path)
    return path
