"""Hdl21 generators of the closed-loop gain stage `kuwen_pga` and its PTAT bias `kuwen_ptat`.

kuwen_pga  VDD VSS VIN OUT G0 G1 G2 G3 G4
  - kuwen_amp in inverting capacitive feedback: Cin = sum of the selected binary bank groups
    (1, 2, 4, 8, 16 unit squares of cap_mim_m3_1), Cf = 2 units: gain n/2, n = 1..31 (the gain
    plan of reports/milestone1.md).  A deselected group's bottom plate goes to VCM instead of VIN,
    so the loading of the summing node, hence the loop's feedback factor, is the same at every code.
  - DC feedback: pseudo-resistor across Cf (series pairs of diode-connected pfets), which sets the
    summing node to the output's DC and gives a high-pass corner far below the OOK band.
  - VCM: a res_xhigh_po divider, decoupled by a MiM square; it feeds INP and the idle plates.
  - Bias: kuwen_ptat, a delta-VBE/R PTAT core (pnp_05v5 1:8, res_xhigh_po) with start-up, whose
    PMOS mirror sources IBIAS into the amplifier.
Sizes come from params/kuwen_pga.yaml.
"""
import hdl21 as h
import sky130_hdl21 as sky
import yaml
from sky130_hdl21.primitives import primitives as prim

from kuwen import ROOT
from kuwen.gen import amp as amp_gen

PARAMS = ROOT / "params" / "kuwen_pga.yaml"
BITS = 5
PORTS = ("VDD", "VSS", "VIN", "OUT") + tuple(f"G{i}" for i in range(BITS))

@h.paramclass
class ResParams:
    w = h.Param(dtype=float, desc="width (um)")
    l = h.Param(dtype=float, desc="length (um)")


# the kit's scalable high-sheet-resistance poly resistor, as both model libraries name it
RES = h.ExternalModule(name="sky130_fd_pr__res_xhigh_po", port_list=[
    h.Port(name="r0"), h.Port(name="r1"), h.Port(name="sub")], paramtype=ResParams, domain="sky130")


def load_params(path=PARAMS) -> dict:
    return yaml.safe_load(path.read_text())


class _Builder:
    """Small helper: named nets and kit devices inside one module."""

    def __init__(self, name, ports):
        self.m = h.Module(name=name)
        for p in ports:
            self.m.add(h.Port(name=p))
        self.ports = set(ports)
        self.sig = {}

    def net(self, n):
        if n in self.ports:
            return getattr(self.m, n)
        if n not in self.sig:
            self.sig[n] = self.m.add(h.Signal(name=n))
        return self.sig[n]

    def mos(self, inst, dev, d, g, s, b):
        p = sky.MosParams(w=dev["w"], l=dev["l"], nf=1, m=dev.get("m", 1), mult=dev.get("m", 1))
        self.m.add(amp_gen.MOS[dev["model"]](p)(d=self.net(d), g=self.net(g), s=self.net(s),
                                                  b=self.net(b)), name=inst)

    def mim(self, inst, top, bot, side):
        self.m.add(prim.MIM_M3(sky.Sky130MimParams(w=side, l=side))(p=self.net(top), n=self.net(bot)),
                   name=inst)

    def res(self, inst, a, b, w, l, sub="VSS"):
        self.m.add(RES(ResParams(w=w, l=l))(r0=self.net(a), r1=self.net(b), sub=self.net(sub)),
                   name=inst)

    def pnp(self, inst, c, b, e, m=1):
        # one instance per unit device, so layout and LVS see the same count
        for i in range(m):
            self.m.add(prim.PNP_5p0V_0p68x0p68(sky.Sky130BipolarParams())(
                c=self.net(c), b=self.net(b), e=self.net(e)), name=f"{inst}_{i}")


def ptat(p: dict) -> h.Module:
    """kuwen_ptat VDD VSS IOUT IVCM: PTAT current I = VT ln(N)/R, sourced from VDD into IOUT (the
    amplifier's IBIAS) and into IVCM (the common-mode reference string)."""
    b = _Builder("kuwen_ptat", ("VDD", "VSS", "IOUT", "IVCM"))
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
    b.mos("MP4", dict(d["MP"], m=p["vcm_units"]), "IVCM", "pg", "VDD", "VDD")
    # start-up: a weak always-on pull-up on 'su'; once the core runs, MS2 holds su low and MS3 off
    n = d["MS1"].get("stack", 1)
    chain = ["VDD"] + [f"s{i}" for i in range(1, n)] + ["su"]
    for i in range(n):
        b.mos(f"MS1_{i}", d["MS1"], chain[i + 1], "VSS", chain[i], "VDD")
    b.mos("MS2", d["MS2"], "su", "ng", "VSS", "VSS")
    b.mos("MS3", d["MS3"], "pg", "su", "VSS", "VSS")
    return b.m


def pga(p: dict, amp_module: h.Module) -> h.Module:
    b = _Builder("kuwen_pga", PORTS)
    d = p["devices"]
    side = p["cu_side"]
    # bias and reference
    bias = ptat(p["ptat"])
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
    # amplifier
    b.m.add(amp_module()(VDD=b.net("VDD"), VSS=b.net("VSS"), INP=b.net("vcmf"), INN=b.net("sum"),
                         OUT=b.net("OUT"), IBIAS=b.net("ibias")), name="XAMP")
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
    # binary input bank with its switches
    for k in range(5):
        g, gb, bot = f"G{k}", f"g{k}b", f"bot{k}"
        b.mos(f"MI{k}N", d["INVN"], gb, g, "VSS", "VSS")
        b.mos(f"MI{k}P", d["INVP"], gb, g, "VDD", "VDD")
        b.mos(f"MS{k}N", d["SWN"], bot, g, "VIN", "VSS")      # to VIN when Gk = 1
        b.mos(f"MS{k}P", d["SWP"], bot, gb, "VIN", "VDD")
        b.mos(f"MC{k}N", d["SWN"], bot, gb, "vcm", "VSS")     # to VCM when Gk = 0
        b.mos(f"MC{k}P", d["SWP"], bot, g, "vcm", "VDD")
        for u in range(2 ** k):
            b.mim(f"CI{k}_{u}", "sum", bot, side)              # top plate on the summing node
    return b.m


def build(params=None, amp_params=None):
    p = params or load_params()
    a = amp_gen.amp(amp_params or amp_gen.load_params("smffc"))
    return pga(p, a), a
