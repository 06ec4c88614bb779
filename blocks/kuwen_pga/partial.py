"""The gain stage with two of its laid-out parts extracted: the schematic netlist of
kuwen_pga with kuwen_amp replaced by its R+C extraction (build/pex/kuwen_amp.rcx.spice) and the
input bank and Cf replaced by the extraction of kuwen_pga_bank (build/pex/kuwen_pga_bank.rcx.spice).
The PTAT bias, VCM network, switches and pseudo-resistors stay schematic. The planted fault of the bank's 16x group (faults.py) runs on it: its extracted bank with
the group opened, inside the otherwise schematic stage."""
import re
from pathlib import Path

from kuwen import BUILD

from . import generator

BANK_PINS = ("sum", "bot0", "bot1", "bot2", "bot3", "bot4", "bot5", "OUT", "VSS")


def _drop_subckt(text, name):
    new, n = re.subn(rf"^\.SUBCKT {name}\n.*?^\.ENDS\n", "", text, flags=re.S | re.M)
    if n != 1:
        raise ValueError(f"no subcircuit {name} in the schematic netlist")
    return new


def mixed(schematic: str, amp_rcx: str, bank_rcx: str) -> str:
    text = _drop_subckt(schematic, "kuwen_amp")
    # every unit of the bank and Cf: an instance block of the Hdl21 netlist, four lines
    text, n = re.subn(r"^x(?:CF\d+|CI\d+_\d+)\n\+ [^\n]+\n\+ sky130_fd_pr__cap_mim_m3_1\n\+ [^\n]+\n\n?", "",
                      text, flags=re.M)
    want = 2 ** generator.BITS - 1 + generator.load_params()["cf_units"]
    if n != want:
        raise ValueError(f"expected {want} bank and feedback capacitors in the schematic, found {n}")
    head, sep, tail = text.rpartition(".ENDS")
    if not re.search(r"^\.SUBCKT kuwen_pga\n", head, re.M):
        raise ValueError("kuwen_pga must be the last subcircuit of the schematic netlist")
    text = head + "xXBANK " + " ".join(BANK_PINS) + " kuwen_pga_bank\n" + sep + tail
    return text + "\n" + amp_rcx + "\n" + bank_rcx


def write(out=None, amp=None, bank=None, schematic=None) -> Path:
    sch = Path(schematic) if schematic else generator.write_netlist()
    amp = Path(amp or BUILD / "pex" / "kuwen_amp.rcx.spice")
    bank = Path(bank or BUILD / "pex" / "kuwen_pga_bank.rcx.spice")
    for f in (amp, bank):
        if not f.is_file():
            raise FileNotFoundError(f"{f} missing: run `make pex`")
    out = Path(out or BUILD / "pex" / "kuwen_pga.rcx_amp_bank.spice")
    out.write_text(mixed(sch.read_text(), amp.read_text(), bank.read_text()))
    return out

