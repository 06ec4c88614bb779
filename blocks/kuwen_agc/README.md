# kuwen_agc: AGC and 16-bit wake-code correlator (Verilog), co-simulated with the transistor chain

The receiver's digital block (issue 17): it drives the bank codes of the two cascaded `kuwen_pga`
stages from the comparators' level decisions, following the project's gain plan, and looks for the
16-bit wake code in the data slicer's bits. It is signed off by co-simulation: the same Verilog
runs inside ngspice 45 as an XSPICE `d_cosim` instance (library built by `ngspice vlnggen`, i.e.
Verilator) against the transistor-level chain.

## Files

| file | what |
|---|---|
| `rtl/kuwen_agc.v` | the logic: one 32 kHz clock, asynchronous active-low reset, no latches, no initial blocks |
| `rtl/kuwen_agc_ladder.vh` | the gain plan's ladder for 5- and 6-bit stages, written by `ladder.py` from `kuwen/gain_plan.py` (a test checks it is current) |
| `tb/tb_kuwen_agc.sv` | Verilator testbench (`--binary --timing`) with a level model of the chain |
| `formal/kuwen_agc.sby`, `formal/kuwen_agc_props.sv` | SymbiYosys proofs (abc pdr), CODE_W 5 and 6 |
| `logic.py` | lint, synthesis, testbench, proofs (`make agc-logic`) |
| `chain.py` | the chain netlist: `kuwen_agc_stages` (two kuwen_pga, each into its 20 pF MiM hold capacitor) and `kuwen_agc_chain` (+ kuwen_envdet, kuwen_compref, three kuwen_comp, the bias from a kuwen_ptat copy) |
| `cosim.py` | the d_cosim library, bridges, frame and measurement helpers |
| `benches.py` | benches `stages`, `range_<level>`, `noise`, `wrong_code`; report section and plots |
| `sweep.py` | the full form: 2-200 mVpp in 2 dB steps (`make cosim-full`) |
| `faults.py` | planted faults (edits of a copy of the RTL) |

`CODE_W` (bank bits of one stage: 5 for today's stage, 6 for the 0-30 dB stage of issue 14) is
the one parameter of the width: the ladder, the code ports and the ROM follow it. The chain
netlist reads the width from the `kuwen_pga` subcircuit's G pins and the library is built for it.

## The logic

- **Timing.** `comp_clk` = clk / 2 = 16 kHz clocks the three comparators (16 decisions a bit). They
  decide at its rising edge and hold their latched outputs; the logic samples them at the clk edge
  that ends `comp_clk`'s high phase, 31 us later.
- **Bits.** A change of the slicer's output marks a bit edge (phase 0); without one the phase runs
  on modulo 16. A bit is the majority of the samples at phases 4..10 (decided at phase 10). When
  the slicer toggles on noise and no phase lasts, a decision is forced 20 samples after the last
  one, so the AGC keeps judging the level.
- **AGC.** Per bit: *over* = detector above the upper reference in two samples or more: gain down;
  *under* = below the lower reference in every sample: gain up; else hold. The window between the
  references (kuwen_compref: REF + 0.421 / 0.594 V, a step of 0.5 V -1.5 / +1.5 dB at the output
  under the detector's burst contract; 2.99 dB, a count of string units) is the hysteresis: it is wider
  than the ladder's largest step (2.92 dB), so every constant input has an entry inside it and no
  constant input makes the AGC hunt (proved, below). Moves are taken only at a bit decision, i.e.
  between bits, and only at a bit decided 0: the input sits at its baseline, so the switched bank
  plates move no signal charge (a move during a one would shift the AC-coupled stage's baseline by
  the switched capacitance times the signal for the pseudo-resistor's ~80 ms). A move up is also
  taken after two under-window bits with no 0 decided (a signal too small for the slicer). The
  search doubles the step while it moves one way (1, 2, 4, 8 entries) and halves it after the first
  reversal (binary search); a bit inside the window ends it. After a move down `det_rst` clears the
  peak detector for one comparator period (it would hold the higher peak).
- **Settling: within 16 bits** from any start code, for any input of 2-200 mVpp in 1 dB steps and
  any slicer behaviour below its sensitivity (reads 0, 1 or noise), with an alternating preamble
  (testbench, worst case 16 bits; moves wait for zeros, so a preamble 1010... gives one move per
  two bits). From the reset code (top gain) the co-simulated levels need at most 5 moves.
- **Wake.** Decided bits shift into a 16-bit register; once 16 bits have been received since reset,
  `wake` rises (and stays until reset) when at most `wake_thr` bits differ from `wake_code` (bit 15
  is sent first) **and the level is locked in the window** (the last judged bit neither over nor
  under, no move since). On noise alone the detector stays under the window at the top gain, so the
  slicer's random bits cannot wake the receiver.

Synthesis: `yosys -p "read_slang ...; synth -top kuwen_agc"` gives about 400 generic cells and 59
flip-flops, no latch (checked with `select -assert-none` on every latch cell type).

## Proofs (SymbiYosys, `formal/`)

The environment: any slicer sequence, any wake code and threshold (held), and a constant input,
i.e. a window of ladder entries `[lo_edge, hi_edge]` (at least one entry wide) that the level
comparators report. Proved unbounded (abc pdr) for CODE_W 5 and 6:

1. the gain code stays in range: the index is a ladder entry and both stages' codes are its pair,
   never code 0;
2. no hunting with a constant input: inside the window the code stays; outside it, it never moves
   away from the window;
3. wake only after 16 bits decided since reset.

## Co-simulation

Bench sources (ideal, in the decks only): the supply, the OOK envelope at the input (1 kbit/s,
20 us edges, ones at baseline + Vpp), the 32 kHz clock, reset, the constant wake code 0xB38E and
threshold 2, and the XSPICE bridges (adc_bridge at VDD/2 with 1 ns delay, XSPICE's smallest: the
logic reads the comparators 31 us after their decision, so it takes no timing margin;
dac_bridge 0/VDD with 20 ns edges). The input's baseline is the first stage's own VCM read from the
operating point, as an AC-coupled front end presents it: with the benches' 0.9 V against the
stage's 0.921 V, every gain change stepped the output by the switched bank times 21 mV (0.33 V at
the top code), which the pseudo-resistor removes only in seconds.

Benches: `stages` (the logic's codes on the two real stages, level decisions as stimuli: the
cascade's gain at each entry the logic walks through, against the plan); `range_<level>` at 2,
6.3, 20, 63 and 200 mVpp (the whole chain closed by the logic: output Vpp from the waveform over
the wake code's bits after settling, settling bits, wake); `noise` (noise alone: a fixed-seed
`trnoise` at the input whose density is the chain's own input-referred noise from a `.noise`
analysis run first in the same deck, over 100 Hz-10 kHz at the top gain, spread white to 50 kHz);
`wrong_code` (20 mVpp, code bits 1, 6 and 11 flipped: threshold + 1).

Operating point: with the XSPICE event nodes of d_cosim in the deck, the stage's own source
stepping (`gminsteps=0`) ended in its latched state (OUT at VDD) despite the `.nodeset`; ngspice's
default algorithm finds the running stage at tt 27 C.

Targets: `make cosim` (every bench at tt 27 C, report `reports/kuwen_agc_signoff.md` with plots),
`make cosim-full` (2 dB sweep), `make cosim-postlayout` (the chain from `build/pex/*.rcx.spice`),
`make -C blocks/kuwen_agc check` (the CI cases of every block).

## Results (tt 27 C; `reports/kuwen_agc_signoff.md`, `reports/kuwen_agc_schematic_chain_signoff.md`)

On this branch (`make cosim`):

| row | value | our limit | brief |
|---|---|---|---|
| stages_gain_error (logic's codes on the two transistor stages, 11 entries) | 0.008 dB (5-bit stage); 0.079 dB with issue 14's 6-bit stage and CODE_W = 6 | <= 1 dB | - |
| stages_entries | 11 | >= 8 | - |
| code_wake / code_wrong_wake (correlator in the co-simulated library) | 1 / 0 | >= 1 / <= 0 | >= 1 / <= 0 |
| every row of the whole chain | n/a: kuwen_envdet, kuwen_comp and kuwen_compref are not on this branch | | |

The whole chain with the detector and comparator blocks from their designers' clones (pre-merge,
KUWEN_BLOCKS; provenance in `reports/kuwen_agc_schematic_chain_signoff.md`), tt 27 C:

| input | output (dB re 0.5 Vpp; brief +-2) | settled (bits; ours <= 16) | wake | bit errors |
|---|---|---|---|---|
| 2 mVpp | -4.48 (0.299 Vpp) FAIL | 6, entry 15 | yes | 0 / 18 |
| 6.3 mVpp | -3.61 FAIL | 36 FAIL (moves again late in the code) | no FAIL | 0 / 18 |
| 20 mVpp | -1.21 | 36 FAIL (moves again at 28 ms) | no FAIL | 0 / 18 |
| 63 mVpp | -1.34 | 36 FAIL (moves again late in the code) | no FAIL | 0 / 18 |
| 200 mVpp | -1.95 | 10, entry 0 | yes | 0 / 18 |
| noise alone | top gain, never locked | | no wake: pass | |
| wrong code (3 bits wrong, 20 mVpp) | | | no wake: pass | |

Plots: `reports/kuwen_agc/cosim_2mV.png`, `cosim_200mV.png` (input, gain, output and detector
against REF, wake).

**Why the chain misses the window: the detector's transfer assumes a DC-balanced signal.** The
window references are REF + 0.217 / 0.290 V (kuwen_compref) for OUT - REF = Vpp / 2 (the
detector's contract: ones at mean + Vpp/2, zeros at mean - Vpp/2). A wake-up frame arrives after
silence; the stages are AC-coupled over seconds, so during the frame the zeros sit at the old
baseline, which is REF, and DET - REF is the whole Vpp: the AGC holds Vpp near 0.25-0.3 V, 4-6 dB
under the brief's 0.5 Vpp. REF, the mean over the detector's pseudo-resistor, also climbs during
the frame (0.922 to 0.958 V over 36 ms at 20 mVpp), so DET - REF falls through the lower reference
and the AGC moves again mid-code (and loses its lock). A fix belongs to the window's definition
(the references at REF + 0.397 / 0.629 V for a burst, and a REF that holds the zero level over a
frame), not to the logic; it is in OPEN.hand.md.

## CI time

`tests/test_agc.py` on two cores (`taskset -c 0,1`, KUWEN_JOBS=2, shared machine): 203 s, of
which the proofs 105-130 s (wake5 is the long one), the testbench for both widths 24 s, the stages
and correlator co-simulations 48 s (the d_cosim library builds in about 20 s); `make faults` adds
about 95 s for the two planted faults (a library build each). The whole chain's test
(`test_cosim_chain_range_and_wake_at_both_ends`) fails at once while the chain is incomplete; once
the detector and comparators are merged it costs two decks of about ten CPU-minutes each in
parallel (17 minutes wall on the shared machine): above this block's 300 s share. The three clocked
comparators set the whole transistor chain's time step at every 16 kHz decision.
