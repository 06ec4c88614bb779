"""Hdl21 generator of `kuwen_ptat`, the PTAT bias of the gain stage: a delta-VBE/R core
(pnp_05v5 1:N, res_xhigh_po) with start-up and two PMOS copies, IOUT (the amplifier's IBIAS) and
IVCM (the common-mode reference string). Sizes from params.yaml beside this file."""
from pathlib import Path

import hdl21 as h
import yaml

from kuwen import BUILD
from kuwen.hdl import ModuleBuilder, check_kit_only, netlist

PARAMS = Path(__file__).with_name("params.yaml")
PORTS = ("VDD", "VSS", "IOUT", "IVCM")
NET = BUILD / "netlist" / "kuwen_ptat.spice"


def load_params(path=PARAMS) -> dict:
    return yaml.safe_load(path.read_text())


def ptat(p: dict) -> h.Module:
    """kuwen_ptat VDD VSS IOUT IVCM: PTAT current I = VT ln(N)/R, sourced from VDD into IOUT (the
    amplifier's IBIAS) and into IVCM (the common-mode reference string)."""
    b = ModuleBuilder("kuwen_ptat", PORTS)
    d = p["devices"]
    # core: MP1/MP2 PMOS mirror (MP2 the diode), MN1/MN2 NMOS (MN1 the diode); equal currents force
    # VBE(Q1) - VBE(Q2) = I R with Q2 N times Q1
    b.mos("MP1", d["MP"], "ng", "pg", "VDD", "VDD")
    b.mos("MP2", d["MP"], "pg", "pg", "VDD", "VDD")
    b.mos("MN1", d["MN"], "ng", "ng", "e1", "VSS")
    b.mos("MN2", d["MN"], "pg", "ng", "rtop", "VSS")
    b.res("RP", "rtop", "e2", p["r"]["w"], p["r"]["l"])
    b.pnp("Q1", "VSS", "VSS", "e1", 1)
    b.pnp("Q2", "VSS", "VSS", "e2", p["n_ratio"])
    # Copies for IBIAS and VCM. PSRR+ of the stage is set by how far the core current follows
    # VDD: only MP1's VSD and MN2's VDS move with it, so both are sized (params) to stay well in
    # saturation at -20 C. Tried and dropped: cascodes (no headroom under 1.8 V), and a gate
    # low-pass on the copies (58 dB, but took tens of milliseconds to seconds to start).
    b.mos("MP3", dict(d["MP"], m=p["out_units"]), "IOUT", "pg", "VDD", "VDD")
    b.mos("MP4", dict(d.get("MPV", d["MP"]), m=p["vcm_units"]), "IVCM", "pg", "VDD", "VDD")
    # start-up: a weak always-on pull-up on 'su'; once the core runs, MS2 holds su low and MS3 off
    n = d["MS1"].get("stack", 1)
    chain = ["VDD"] + [f"s{i}" for i in range(1, n)] + ["su"]
    for i in range(n):
        b.mos(f"MS1_{i}", d["MS1"], chain[i + 1], "VSS", chain[i], "VDD")
    b.mos("MS2", d["MS2"], "su", "ng", "VSS", "VSS")
    b.mos("MS3", d["MS3"], "pg", "su", "VSS", "VSS")
    return b.m




def write_netlist(path=NET) -> Path:
    check_kit_only(netlist(ptat(load_params()), path), path)
    return path
