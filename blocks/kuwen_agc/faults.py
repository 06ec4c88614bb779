"""kuwen_agc's planted faults: real edits to a copy of the RTL in build/faults/<fault>/rtl, with a
chain netlist that names that copy (the co-simulation builds its d_cosim library from it).

- the first stage's gain MSB stuck at zero: the entries whose stage-1 code has its MSB lose
  stage 1's largest bank and their gain falls; the stages bench (the logic's codes on the two
  transistor stages) measures the cascade's gain off the plan at those entries.
- a correlator bit stuck: the register stage that holds code bit 1 reads 1 at the comparison,
  whatever the slicer said; the wrong code (3 bits wrong, one of them bit 1) is then 2 bits away and wakes.

In `make faults` (CI) the faults name the co-simulated benches that CI can afford (the stages
bench, about a minute; the correlator bench, seconds). The same edits run through the whole chain
with `make cosim` (`python -m blocks.kuwen_agc.faults`, CHAIN_FAULTS): the gain MSB stuck must fail
the range check at 2 mVpp (the top entries lose stage 1's 32-unit plate: 48.5 -> 41.2 dB, the
output about 0.23 Vpp at the top gain), the correlator bit stuck must make the chain wake on the
wrong code (false_wake_wrong_code).

  python -m blocks.kuwen_agc.faults      # the chain faults at tt 27 C; exit 1 if one is missed
"""
import json
import shutil
import sys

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


def chain_faults():
    return [
        SpecFault("agc_gain_msb_stuck_chain", "AGC: stage 1 gain MSB stuck at 0, whole chain",
                  ("out_2mV",), gain_msb_stuck),
        SpecFault("agc_correlator_bit_stuck_chain", "correlator: code bit 1's stage stuck at 1, whole chain",
                  ("false_wake_wrong_code",), correlator_bit_stuck),
    ]


def main():
    from kuwen import BUILD, block as registry
    from kuwen.faults import run_spec_fault
    blk = registry.get("kuwen_agc")
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(2) as ex:          # one chain deck each: both at once
        res = list(ex.map(lambda f: run_spec_fault(blk, f), chain_faults()))
    for r in res:
        print(f"{r['fault']:70s} {r['check']:32s} {'caught' if r['caught'] else 'NO (missed)':12s} "
              f"{', '.join(r['failed']) or '-'}")
    out = BUILD / "results" / "kuwen_agc_chain_faults.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(json.dumps(res, indent=1))
    return 0 if all(r["caught"] for r in res) else 1


if __name__ == "__main__":
    sys.exit(main())
