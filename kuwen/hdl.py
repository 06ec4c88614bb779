"""Hdl21 pieces every block's generator shares: a builder of named nets and kit devices, and the
kit devices sky130-hdl21 does not wrap the way the kit's models name them."""
import io
import re
from pathlib import Path

import hdl21 as h
import sky130_hdl21 as sky
from sky130_hdl21.primitives import primitives as prim

from kuwen import write_atomic

MOS = {"nfet_01v8": prim.NMOS_1p8V_STD, "nfet_01v8_lvt": prim.NMOS_1p8V_LOW,
       "pfet_01v8": prim.PMOS_1p8V_STD, "pfet_01v8_lvt": prim.PMOS_1p8V_LOW}


@h.paramclass
class ResParams:
    w = h.Param(dtype=float, desc="width (um)")
    l = h.Param(dtype=float, desc="length (um)")


# the kit's scalable high-sheet-resistance poly resistor, as both model libraries name it
RES = h.ExternalModule(name="sky130_fd_pr__res_xhigh_po", port_list=[
    h.Port(name="r0"), h.Port(name="r1"), h.Port(name="sub")], paramtype=ResParams, domain="sky130")


class ModuleBuilder:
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
        self.m.add(MOS[dev["model"]](p)(d=self.net(d), g=self.net(g), s=self.net(s),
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


def netlist(module: h.Module, dest) -> str:
    """SPICE text of the module alone: a .subckt that uses only kit subcircuits."""
    buf = io.StringIO()
    h.netlist(module, buf, fmt="spice")
    text = buf.getvalue()
    write_atomic(Path(dest), text)      # a bench running meanwhile never reads half a netlist
    return text


def check_kit_only(text, path):
    """Every instance is a kit device or a subcircuit of the same file, and the file loads no
    library itself: no ideal element stays in a signed-off block."""
    lines = text.splitlines()
    if any(l.strip().lower().startswith((".lib", ".include")) for l in lines):
        raise RuntimeError(f"{path}: the netlist must not load a library")
    own = {m.lower() for m in re.findall(r"^\.SUBCKT (\S+)", text, re.M | re.I)}
    for i, l in enumerate(lines):
        if not l.strip() or l.startswith(("*", "+", ".")):
            continue
        if l[:1].lower() not in "x":
            raise RuntimeError(f"{path}: element {l.split()[0]} is not a kit device (an ideal element)")
        # Hdl21 writes an instance as three lines: name, "+ connections", "+ subcircuit"
        model = lines[i + 2].split()[1] if i + 2 < len(lines) and lines[i + 2].startswith("+") else ""
        if not (model.startswith("sky130_fd_pr__") or model.lower() in own):
            raise RuntimeError(f"{path}: instance {l} is not a kit device ({model!r})")
