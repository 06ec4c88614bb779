"""kuwen_comp's planted faults: the input pair made unequal in the schematic (the systematic offset
row must fail), and the gate of MINN cut from its riser in the layout (LVS must fail)."""
import re

from kuwen.faults import LayoutFault, SpecFault, edit
from kuwen.layout import rows

from . import generator, layout

UNEQUAL = 0.75                 # MINN's width in the fault, as a fraction of the pair's


def _pair_w():
    return generator.load_params()["devices"]["MIN"]["w"]


def _pair_unequal(folder):
    """MINN drawn three quarters as wide as MINP: a 25 % current imbalance, about 10 mV of offset in
    weak inversion."""
    folder.mkdir(parents=True, exist_ok=True)
    text = generator.write_netlist().read_text()
    w = _pair_w()
    text, n = re.subn(rf"(xMINN\n\+ [^\n]+\n\+ [^\n]+\n\+ w=')({w:g})'", rf"\g<1>{UNEQUAL * w:g}'", text)
    if n != 1:
        raise RuntimeError("fault edit found no MINN instance with the pair's width in the netlist")
    out = folder / "kuwen_comp.spice"
    out.write_text(text)
    return out


def _minn_gate_open():
    """The via1 under the gate riser of MINN's first unit removed: that gate's metal1 no longer
    reaches INN."""
    L = layout.layout()
    p = next(p for p in L.placed if p.unit.name.split("_")[0] == "MINN")
    _, _, x, y = next(pin for pin in rows._pins(p) if pin[0] == "g")
    h = rows.V1 // 2
    return edit(rows.tcl(L), f"box {x - h}i {y - h}i {x + h}i {y + h}i\npaint via1\n", "")


def faults():
    return [
        SpecFault("comp_pair_unequal", f"input pair unequal: MINN {UNEQUAL * _pair_w():g} um wide against "
                  f"{_pair_w():g} um (schematic)",
                  ("offset_systematic",), _pair_unequal),
        LayoutFault("comp: net opened (MINN's gate via1 removed)", layout.CELL, "lvs", _minn_gate_open),
    ]
