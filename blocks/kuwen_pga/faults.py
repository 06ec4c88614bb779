"""The gain stage's planted faults: the 16x bank group cut in the schematic and opened in the
bank's layout (the gain-step row must fail), and the bank's layout faults (DRC, LVS)."""
import re

from kuwen.faults import LayoutFault, SpecFault, edit, remove_all

from . import bank_layout, benches, generator, partial


def _schematic_open_16x(folder):
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / "kuwen_pga.spice"
    out.write_text(benches.open_16x(generator.write_netlist().read_text()))
    return out


def _bank_tcl_open_16x():
    bank = bank_layout.tcl()
    vias = [v for _, v in re.findall(r"# bottom (C\d+_\d+) B4\n(box [^\n]+\npaint via2\n)", bank)]
    return remove_all(bank, vias)


def _layout_open_16x(folder):
    """The 16x group opened in the bank's layout (its units' bottom-plate vias removed), extracted,
    and put in the gain stage with the extracted amplifier."""
    from blocks.kuwen_amp import layout as amp_layout
    from kuwen.layout import pex
    gds = bank_layout.build(_bank_tcl_open_16x(), folder)["gds"]
    bank = pex.run(gds, bank_layout.CELL, bank_layout.PINS, tag="fault_bank_open_16x")["netlist"]
    amp = pex.PEX / "kuwen_amp.rcx.spice"
    if not amp.is_file():
        amp = pex.run(amp_layout.build()["gds"], amp_layout.CELL, amp_layout.PINS)["netlist"]
    return partial.write(folder / "kuwen_pga.spice", amp=amp, bank=bank)


def faults():
    P = bank_layout.PX, bank_layout.PY
    c = bank_layout.CELL
    return [
        SpecFault("pga_open_16x", "16x bank group cut from the summing node (schematic)", ("gain_step_error",),
                  _schematic_open_16x),
        SpecFault("bank_open_16x_layout", "16x group opened in the bank layout, extracted", ("gain_step_error",),
                  _layout_open_16x),
        LayoutFault("bank: MiM spacing cut (a capm piece 0.5 um from unit C2_6's capm)", c, "drc",
                    lambda: edit(bank_layout.tcl(), "select top cell\nwriteall",
                                 f"box {6 * P[0] + 646}i {2 * P[1] + 100}i {6 * P[0] + 846}i {2 * P[1] + 500}i\n"
                                 "paint mimcap\nselect top cell\nwriteall")),
        LayoutFault("bank: the 16x capacitor opened (its units' bottom-plate vias removed)", c, "lvs",
                    _bank_tcl_open_16x),
    ]
