"""kuwen_agc's planted faults: real edits to a copy of the RTL in build/faults/<fault>/rtl, with a
chain netlist that names that copy (the co-simulation builds its d_cosim library from it).

- the first stage's gain MSB stuck at zero: the entries whose stage-1 code has its MSB lose
  stage 1's largest bank and their gain falls; the stages bench (the logic's codes on the two
  transistor stages) measures the cascade's gain off the plan at those entries.
- a correlator bit stuck: the register stage that holds code bit 1 reads 1 at the comparison,
  whatever the slicer said; the wrong code (3 bits wrong, one of them bit 1) is then 2 bits away and wakes.

The faults name the co-simulated benches that CI can afford (the stages bench, about 60 s; the
correlator bench, seconds). The same faults fail the whole chain's range check at 2 mVpp (the top
entries lose 6 dB: about 0.25 Vpp) and its wrong-code check; those benches take about ten minutes
of chain each (README, CI time) and run with `make cosim` on a copy edited the same way.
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
    return _copy(folder, "    wire [15:0] diff   = sr_now ^ wake_code;",
                 "    wire [15:0] diff   = (sr_now | 16'h0002) ^ wake_code;   // FAULT: code bit 1's stage stuck at 1")


def faults():
    return [
        SpecFault("agc_gain_msb_stuck", "AGC: stage 1 gain MSB stuck at 0",
                  ("stages_gain_error",), gain_msb_stuck),
        SpecFault("agc_correlator_bit_stuck", "correlator: register stage of code bit 1 stuck at 1 at the comparison",
                  ("code_wrong_wake",), correlator_bit_stuck),
    ]
