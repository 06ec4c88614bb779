# kuwen_agc: AGC and 16-bit wake-code correlator (Verilog), co-simulated with the transistor chain

(Work in progress on branch issue-17; the full text follows with the co-simulation.)

- `rtl/kuwen_agc.v`: the logic (one 32 kHz clock, asynchronous active-low reset, no latches, no
  initial blocks). `rtl/kuwen_agc_ladder.vh` is the gain plan's ladder, written by `ladder.py`
  from `kuwen/gain_plan.py`; `CODE_W` (bank bits of one stage, 5 today, 6 for the 0-30 dB stage)
  is the one parameter of the width.
- `tb/tb_kuwen_agc.sv`: Verilator testbench; `formal/`: SymbiYosys proofs; `logic.py` runs them
  (`python -m blocks.kuwen_agc.logic`), `tests/test_agc.py` in CI.
