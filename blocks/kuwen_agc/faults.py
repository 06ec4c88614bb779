"""kuwen_agc's planted faults: real edits to a copy of the RTL in build/faults/<fault>/rtl, with a
chain netlist that names that copy (the co-simulation builds its d_cosim library from it).

- the first stage's gain MSB stuck at zero: the top half of the ladder loses stage 1's largest
  bank, the cascade's gain at those entries falls; the range check at 2 mVpp must fail, and the
  stages bench sees the gain off the plan.
- a correlator bit stuck: the shift register's bit that holds code bit 1 reads 1 whatever the
  slicer said; the wrong code (3 bits wrong, one of them bit 1) is then 2 bits away and wakes.
"""
import shutil

from kuwen.faults import SpecFault, edit

from . import chain, cosim


def _copy(folder, old, new):
    rtl = folder / "rtl"
    shutil.rmtree(rtl, ignore_errors=True)
    shutil.copytree(cosim.RTL, rtl)
    v = rtl / "kuwen_agc.v"
    v.write_text(edit(v.read_text(), old, new))
    return chain.write(folder / "kuwen_agc_chain.spice", rtl=rtl)


def gain_msb_stuck(folder):
    return _copy(folder, "            g1 <= rom1;\n", "            g1 <= {1'b0, rom1[CODE_W-2:0]};   // FAULT: MSB stuck at 0\n")


def correlator_bit_stuck(folder):
    return _copy(folder, "    wire [15:0] sr_now = {sr[14:0], bit_now};",
                 "    wire [15:0] sr_now = {sr[14:1], 1'b1, bit_now};   // FAULT: sr[0] stuck at 1")


def faults():
    return [
        SpecFault("agc_gain_msb_stuck", "AGC: stage 1 gain MSB stuck at 0",
                  ("out_2mV", "stages_gain_error"), gain_msb_stuck),
        SpecFault("agc_correlator_bit_stuck", "correlator: shift-register bit (code bit 1) stuck at 1",
                  ("false_wake_wrong_code", "wake_20mV"), correlator_bit_stuck),
    ]
