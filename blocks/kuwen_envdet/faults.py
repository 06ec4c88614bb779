"""kuwen_envdet planted faults: the OTA's input pair made unequal in the schematic (the offset rows
must fail), and the hold capacitor C_H cut from OUT in the layout (LVS must fail)."""
import re

from kuwen.faults import LayoutFault, SpecFault, edit

from . import generator, layout


def _pair_unequal(folder):
    """MI1 (the pair's OUT side) drawn at half the width of MI2: a systematic offset of about
    n VT ln 2 = 25 mV, which the zero-signal and transfer rows must see."""
    folder.mkdir(parents=True, exist_ok=True)
    text = generator.write_netlist().read_text()
    m = re.search(r"(xMI1\n\+ [^\n]+\n\+ \S+\n\+ w=')([0-9.]+)'", text)
    if not m:
        raise RuntimeError("fault edit found no xMI1 in the detector's netlist")
    text = text.replace(m.group(0), f"{m.group(1)}{float(m.group(2)) / 2:g}'", 1)
    out = folder / "kuwen_envdet.spice"
    out.write_text(text)
    return out


def faults():
    tcl = layout.tcl()
    via = re.search(rf"# {layout.CELL}_ch TOP via\n(box [^\n]+\npaint via3\n)", tcl)
    return [
        SpecFault("envdet_pair_unequal", "OTA input pair unequal: MI1 at half MI2's width (schematic)",
                  ("zero_offset", "transfer_error"), _pair_unequal),
        LayoutFault("envdet: hold capacitor C_H cut from OUT (its TOP via3 to the OUT bar removed)",
                    layout.CELL, "lvs", lambda: edit(tcl, via.group(0), "")),
    ]
