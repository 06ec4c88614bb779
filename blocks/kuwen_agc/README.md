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
  taken after two under-window bits with no 0 decided (a signal too small for the slicer), and a
  move down after two over-window bits with no 0 decided (a signal so large that the clipping
  stages hold their output's baseline above the slicer's level: seen with the 0-30 dB stage at
  200 mVpp, where the AGC stayed at the top gain). The
  search doubles the step while it moves one way (1, 2, 4, 8 entries) and halves it after the first
  reversal (binary search); a bit inside the window ends it. After a move down `det_rst` clears the
  peak detector for one comparator period (it would hold the higher peak).
- **Settling: within 16 bits** from any start code, for any input of 2-200 mVpp in 1 dB steps and
  any slicer behaviour below its sensitivity (reads 0, 1 or noise), with an alternating preamble
  (testbench, worst case 16 bits; moves wait for zeros, so a preamble 1010... gives one move per
  two bits). **From reset (the top gain, where an idle receiver listens): within 14 bits** for any
  input of 2-200 mVpp in 0.25 dB steps and any slicer behaviour (testbench, section 1b); the
  co-simulation's preamble (15 bits) is one bit longer, and the rows `settle_<level>` hold 14.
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
20 us edges, ones at baseline + Vpp), the 32 kHz clock and reset (a digital `d_source`: events, no
analog edges), the constant wake code 0xB38E and threshold 2, and the XSPICE bridges (adc_bridge at
VDD/2 with 1 ns delay, XSPICE's smallest: the logic reads the comparators 31 us after their
decision, so it takes no timing margin; dac_bridge 0/VDD with 20 ns edges). The logic's bit
decisions (`bit_stb`, `bit_val`) are read as event nodes (`eprvcd`), not through bridges.

The input's baseline is the node the first stage's idle bank plates park on (kuwen_pga's buffered
VCM, `vcmb`), read from the operating point, as an AC-coupled front end biased from that node
presents it. A gain change moves Delta-n unit plates between VIN and `vcmb`; with VIN's baseline
anywhere else it puts Delta-n Cu (V_VIN - V_vcmb) on the summing node, which the pseudo-resistor
holds for seconds: the stage's output steps by Delta-n / 2 (V_VIN - V_vcmb), and the second stage
multiplies it. `vcmb` is not the stage's OUT nor its filtered VCM (the amplifier's INP): the VCM
buffer's systematic offset puts it 1.91 mV below them at tt 27 C (0.902019 against 0.903925 V at
the operating point). With the baseline at OUT1 (the benches before this fix) the reset's code
change from 0 to the top entry stepped OUT1 by 28 x 1.9 = 53 mV and OUT2's zeros 0.49 V above REF;
the detector read the offset as signal and the AGC held 2 mVpp at entry 15 (0.299 Vpp, -4.47 dB)
and 6.3 mVpp at entry 12 (0.396 Vpp, -2.02 dB). **What stays in the chain:** stage 2's input is
OUT1, which sits at stage 1's OUT level, 1.9 mV above stage 2's `vcmb`, so every stage-2 code change
steps OUT2 by Delta-n2 / 2 x 1.9 mV (9.5 x 1.9 = 18 mV from code 0 to 19, the reset's change), and a
front end biased anywhere but `vcmb` adds (its error) x (the cascade's gain change) at every move:
at 48 dB, 1 mV of bias error is 0.27 V at the output. `vcmb` is an internal node of kuwen_pga;
idle plates and the amplifier's INP on the same node (or the stage's VCM brought out for the front
end's bias) would remove both: kuwen_pga's (issue text for the lead in the report).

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

Targets: `make cosim` (the two planted faults through the whole chain, then every bench at tt 27 C,
ss 85 C and ff -20 C; report `reports/kuwen_agc_signoff.md` with plots),
`make cosim-full` (2 dB sweep), `make cosim-postlayout` (the chain from `build/pex/*.rcx.spice`),
`make -C blocks/kuwen_agc check` (the CI cases of every block).

## Results (tt 27 C; `make cosim`, `reports/kuwen_agc_signoff.md`)

With the detector's burst contract (kuwen_envdet: OUT - REF = the step A, zeros at REF), kuwen_compref's
thresholds at REF + 0.421 / 0.594 V and the slicer at REF + 0.248 V (string of 24 units, taps 10,
17, 24), and the chain's bias drawn from unit devices (`chain.py`), tt 27 C:

| input | output (dB re 0.5 Vpp; brief +-2) | settled (bits; ours <= 16) | wake | bit errors |
|---|---|---|---|---|
| 2 mVpp | -0.36 (0.480 Vpp) | 0, entry 17 (top gain) | yes | 0 / 18 |
| 6.3 mVpp | +0.48 (0.529 Vpp) | 8, entry 13 | yes | 0 / 18 |
| 20 mVpp | +0.41 (0.524 Vpp) | 12, entry 9 | yes | 0 / 18 |
| 63 mVpp | +0.59 (0.535 Vpp) | 12, entry 5 | yes | 0 / 18 |
| 200 mVpp | -0.01 (0.499 Vpp) | 12, entry 1 | yes | 0 / 18 |
| noise alone (11.0 uV rms input-referred, 40 bits) | top gain (entry 17), never locked | | no wake: pass | |
| wrong code (3 bits wrong, 20 mVpp) | | | no wake: pass | |

stages_gain_error 0.008 dB (11 entries), code_wake 1, code_wrong_wake 0. REF rose 3.5-3.8 mV
over the 36-bit frame at every level (0.9038 to 0.9073-0.9076 V).

Plots: `reports/kuwen_agc/cosim_2mV.png`, `cosim_200mV.png` (input, gain, output and detector
against REF, wake).

**History: what was wrong before (pre-merge chain, then the first run of this fix).**

1. The detector's contract read OUT - REF as Vpp / 2 (DC-balanced OOK around REF), but a wake-up
   frame arrives after silence: the zeros sit at the stage's baseline, which is REF, and OUT - REF
   is the whole step. With thresholds at REF + 0.2165 / 0.2887 V the AGC held the output 4-6 dB
   low (2 mVpp -4.48 dB, 6.3 mVpp -3.61 dB) and the slicer compared the signal with its own
   zeros. Fixed in the blocks that own it: the contract (kuwen_envdet `params.yaml` `transfer:`),
   the thresholds and the slicer's level (kuwen_compref).
2. REF "climbing" 36-40 mV over a frame: the same OUT2 waveform of that co-simulation, replayed into
   kuwen_envdet alone, moved REF by 0.5 mV, and with kuwen_compref and the three clocked comparators
   beside it (old or new string) by 0.2-0.3 mV at reltol 1e-5. REF is a 4 pF node behind about
   1e12 ohm: at ngspice's default reltol (1e-3, the chain decks' setting) the KCL tolerance on it is
   relative to the largest current the node's neighbours carry at each clock edge, and the replay
   with gear and the default reltol climbed 2.2 mV in 8 ms (0.5 mV at reltol 1e-4). Much of the climb
   was the simulator's, not the circuit's; in the runs above it is 3.5-3.8 mV over the frame.
3. The chain's bias copied the PTAT output through mirrors of unequal widths (an nfet diode W 5 and a
   W 1 copy, a pfet W 1.6 diode and a W 0.8 copy): the narrow devices' threshold shift took the string
   current to 75 nA instead of about 100, the thresholds 2.9 dB low, and kuwen_compref's sink and
   string currents 27 nA apart (its buffer's foot 36 mV below REF). The first run of this fix, with
   that bias, woke at every level and settled in 2-10 bits, but held the output at -1.88 to -2.09 dB
   (6.3 and 63 mVpp failed by 0.02 and 0.09 dB). Now unit devices, 3:16 of IOUT.

## CI time

`tests/test_agc.py` on two cores (`taskset -c 0,1`, KUWEN_JOBS=2, shared machine): 203 s, of
which the proofs 105-130 s (wake5 is the long one), the testbench for both widths 24 s, the stages
and correlator co-simulations 48 s (the d_cosim library builds in about 20 s); `make faults` adds
about 95 s for the two planted faults (a library build each). The whole chain's test
(`test_cosim_chain_range_and_wake_at_both_ends`, 2 and 200 mVpp) passes with the burst contract:
874 s on the shared machine (8 cores loaded, KUWEN_JOBS=2), two decks of about ten CPU-minutes in
parallel: above this block's 300 s share. The three clocked
comparators set the whole transistor chain's time step at every 16 kHz decision.
