"""Hdl21 generator of the three-stage amplifier (`kuwen_amp`, SMFFC; `smc_amp` for SMC).

Circuit and device roles: see design.py beside this file.  Sizes come from params.yaml beside it,
written by `make gmid`; the layout generator reads the same file.
"""
import copy
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky
import yaml
from sky130_hdl21.primitives import primitives as prim

from kuwen import BUILD
from kuwen.hdl import check_kit_only, netlist  # noqa: F401  (the flow's netlister, used here)

PARAMS = Path(__file__).with_name("params.yaml")
NETDIR = BUILD / "netlist"
PORTS = ("VDD", "VSS", "INP", "INN", "OUT", "IBIAS", "CMFULL")
from kuwen.hdl import MOS  # noqa: E402


def load_params(topology: str = "smffc", path=PARAMS) -> dict:
    doc = yaml.safe_load(path.read_text())
    if topology not in doc:
        raise ValueError(f"unknown topology {topology!r}; {path} has {sorted(doc)}")
    return copy.deepcopy(doc[topology])


def _check(p: dict):
    for n, d in p["devices"].items():
        if d["model"] not in MOS:
            raise ValueError(f"{n}: unknown device model {d['model']!r}")
        if not (d["w"] >= 0.42 and d["l"] >= 0.35 and int(d["m"]) == d["m"] >= 1):
            raise ValueError(f"{n}: bad size w={d['w']} l={d['l']} m={d['m']}")
    cm = p["cm"]
    if not (cm["w"] >= 1.0 and cm["units"] >= 1 and 1 <= cm.get("stage_units", cm["units"]) <= cm["units"]):
        raise ValueError(f"bad Miller capacitor {p['cm']}")


def amp(p: dict, name: str | None = None) -> h.Module:
    """The amplifier as an Hdl21 module, pins VDD VSS INP INN OUT IBIAS."""
    _check(p)
    topo = p["topology"]
    m = h.Module(name=name or ("kuwen_amp" if topo == "smffc" else "smc_amp"))
    for port in PORTS:
        m.add(h.Port(name=port))
    sig = {}

    def net(n):
        if n in PORTS:
            return getattr(m, n)
        if n not in sig:
            sig[n] = m.add(h.Signal(name=n))
        return sig[n]

    def mos(inst, d, g, s, b):
        # m parallel units; the kit's mismatch term divides by sqrt(w l mult), so mult = m too
        x = p["devices"][inst]
        params = sky.MosParams(w=x["w"], l=x["l"], nf=1, m=x["m"], mult=x["m"])
        m.add(MOS[x["model"]](params)(d=net(d), g=net(g), s=net(s), b=net(b)), name=inst)

    # bias: IBIAS (from a source at VDD) into the diode MB0; MB1 copies it into the PMOS diode MB2
    mos("MB0", "IBIAS", "IBIAS", "VSS", "VSS")
    mos("MB1", "pbias", "IBIAS", "VSS", "VSS")
    mos("MB2", "pbias", "pbias", "VDD", "VDD")
    # stage 1: PMOS lvt pair in its own well tied to the tail, NMOS mirror load
    mos("M0", "tail1", "pbias", "VDD", "VDD")
    mos("M1", "ndiode", "INN", "tail1", "tail1")
    mos("M2", "n1", "INP", "tail1", "tail1")
    mos("M3", "ndiode", "ndiode", "VSS", "VSS")
    mos("M4", "n1", "ndiode", "VSS", "VSS")
    # stage 2: pair on node 1; reference gate on the mirror diode (SMFFC) or a replica (SMC)
    ref = "ndiode" if topo == "smffc" else "nref"
    if topo == "smc":
        mos("MRP", "nref", "pbias", "VDD", "VDD")
        mos("MR", "nref", "nref", "VSS", "VSS")
    mos("M8", "tail2", "IBIAS", "VSS", "VSS")
    mos("M5A", "n2a", "n1", "tail2", "VSS")
    mos("M5B", "n2", ref, "tail2", "VSS")
    mos("M7A", "n2a", "n2a", "VDD", "VDD")
    mos("M7B", "n2", "n2", "VDD", "VDD")
    # stage 3: push-pull, ML mirrors M7B (gmL), MF mirrors M3 (gmf2)
    mos("ML", "OUT", "n2", "VDD", "VDD")
    mos("MF", "OUT", "n1", "VSS", "VSS")
    # Miller capacitor: top plate (c0) on the high-impedance node 1, bottom plate (c1, met3, with
    # its substrate parasitic) on the low-impedance output. stage_units squares of side stage_w are
    # always on node 1 (the closed loop of kuwen_pga, feedback factor about 1/36); the others join through a
    # transmission gate when CMFULL is high, for the full Cm a unity-gain loop needs. The gate sits
    # on the node-1 side, so the squares' free plate, off, rides on OUT and loads node 1 only with
    # the gate's junctions.
    cm = p["cm"]
    k = cm.get("stage_units", cm["units"])
    for i in range(cm["units"]):
        w = cm.get("stage_w", cm["w"]) if i < k else cm["w"]
        m.add(prim.MIM_M3(sky.Sky130MimParams(w=w, l=w))(p=net("n1" if i < k else "n1s"),
                                                         n=net("OUT")), name=f"CM{i}")
    if k < cm["units"]:
        mos("MCIN", "cmfb", "CMFULL", "VSS", "VSS")
        mos("MCIP", "cmfb", "CMFULL", "VDD", "VDD")
        mos("MCSN", "n1s", "CMFULL", "n1", "VSS")
        mos("MCSP", "n1s", "cmfb", "n1", "VDD")
    else:
        # every square always on node 1: CMFULL ties to nothing but must not float in the layout
        raise ValueError("stage_units must leave squares for CMFULL to switch")
    return m


def write_netlists(outdir=NETDIR) -> dict:
    """The signed-off SMFFC cell and the SMC variant it is compared with."""
    out = {}
    for topo, cell in (("smffc", "kuwen_amp"), ("smc", "smc_amp")):
        path = outdir / f"{cell}.spice"
        text = netlist(amp(load_params(topo)), path)
        check_kit_only(text, path)
        out[cell] = path
    return out
