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

## Results (`make cosim`, `reports/kuwen_agc_signoff.md`; 2026-12-16)

The chain of the merged design: two 6-bit kuwen_pga stages (0-30 dB), kuwen_envdet under the burst
contract (OUT - REF = the step, zeros at REF), kuwen_compref's 24-unit string (VTL, VTH = REF +
0.416 / 0.589 V at tt 27 C in the chain) and three kuwen_comp, the bias from unit devices. A
frame is 15 preamble bits, the 16-bit code and 1 trailer bit (32.4 ms). Output: dB re 0.5 Vpp
over the code's bits after settling (the brief's window +-2 dB); settled: bits to the AGC's last
move from reset (ours <= 14); bit errors over the code's 16 bits and the trailer.

| input | tt 27 C | ss 85 C | ff -20 C |
|---|---|---|---|
| 2 mVpp | **+0.53 dB** (0.531 Vpp), entry 17, settled 0, wake, 0/17 | +0.53 dB, entry 17, settled 0, **no wake (FAIL)**, 0/17 | -1.97 dB (0.398 Vpp), entry 16, settled 2, wake, 0/17 |
| 6.3 mVpp | **+0.48 dB** (0.528 Vpp), entry 13, settled 10, wake, 0/17 | not run | not run |
| 20 mVpp | +0.49 dB (0.529 Vpp), entry 9, settled 12, wake, 0/17 | not run | not run |
| 63 mVpp | +0.58 dB (0.535 Vpp), entry 5, settled 12, wake, 0/17 | not run | not run |
| 200 mVpp | -0.01 dB (0.499 Vpp), entry 1, settled 12, wake, 0/17 | **+2.90 dB (0.698 Vpp, FAIL)**, entry 2, settled 8, wake | -1.95 dB (0.399 Vpp), entry 0, settled 10, wake |
| noise alone (16.4 uV rms input-referred, 40 bits) | top gain, never locked, no wake: pass | not run | not run |
| wrong code (3 bits wrong, 20 mVpp) | no wake: pass | not run | not run |

Before this fix (the same chain, `make cosim` at tt 27 C): 2 mVpp -4.47 dB (entry 15), 6.3 mVpp
-2.02 dB (entry 12): the input's baseline (Co-simulation, above). stages_gain_error 0.019 dB over
11 entries (walk 17, 16, 14, 10, 2, 0, 1..6), code_wake 1, code_wrong_wake 0 (tt 27 C).

**Why the corners miss: the window's references follow temperature.** From the chain's operating
point, VTL - REF / VTH - REF = 0.416 / 0.589 V at tt 27 C, 0.503 / 0.711 V at ss 85 C (+1.64 dB)
and 0.343 / 0.486 V at ff -20 C (-1.68 dB): kuwen_compref's string current is a PTAT copy and the
detector's gain is not (OPEN.hand.md, issue 16). At 85 C the window is +0.05..+3.05 dB re 0.5 V:
200 mVpp locks at +2.90 dB, and at 2 mVpp the top gain's 0.531 Vpp reads 0.516 V at the detector,
13 mV above VTL, within the level comparator's offset at ss 85 C, so the level is judged under the
window, the AGC cannot go higher, never locks and does not wake (the lock is what keeps noise
from waking the receiver). At -20 C the window is -3.3..-0.3 dB: both ends pass by 0.03 and
0.05 dB. Neither is in the logic: a finer ladder does not help (the search stops at the first
entry inside the window). kuwen_compref's string current needs the detector's temperature law
(a PTAT + VBE/R copy), owned by kuwen_comp (helper hcomp).

Planted faults through the whole chain (tt 27 C, `python -m blocks.kuwen_agc.faults`): the gain
MSB of stage 1 stuck at 0 fails out_2mV and wake_2mV (caught); the correlator's code bit 1 stuck
fails false_wake_wrong_code (caught). In `make faults` (CI) the same edits fail stages_gain_error
and code_wrong_wake.

Operating point: with the d_cosim instance in the deck ngspice's source stepping fails and its
gmin stepping landed at ff -20 C on res_xhigh_po's non-physical root (every PTAT core's e2 at
-1.8e8 V, the stages' outputs at 0.377 V, the chain dead: 2 mVpp read 0.001 Vpp, -51.9 dB). Every
chain deck now starts from `.nodeset`s of every node, taken from the chain's own operating point
without XSPICE (source stepping, as the blocks' benches find theirs: `benches.chain_op_nodeset`);
the ff -20 C column is from that run, the tt and ss columns from the run before it (same
operating point: OUT1 0.9039 V at tt 27 C either way).

The extracted chain (`make cosim-postlayout`'s netlist: Magic R+C extraction with its coupling
capacitors of kuwen_pga, kuwen_envdet, kuwen_comp, kuwen_compref and kuwen_ptat; tt 27 C; the
range ends only, `reports/kuwen_agc_rcx_signoff.md`): 2 mVpp +0.32 dB (0.519 Vpp), entry 17,
settled 0, wake, 0/17 bit errors; 200 mVpp +0.01 dB (0.500 Vpp), entry 1, settled 12, wake, 0/17.
An extracted deck took about 29 minutes (51 CPU-minutes for the two) on the loaded machine.

Not run: the 2 dB sweep (`make cosim-full`, 21 decks); the middle levels, noise and wrong code at
ss 85 / ff -20 C; the extracted chain's middle levels, noise, wrong code and stages bench.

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

## On the extracted tile (`make cosim-tile`, issue 19)

The same range and wrong-code benches with the receiver tile as the chain (view `tile_rcx`):
`make -C blocks/kuwen_tile pex` extracts the tile's analog part flat with R, C and coupling
(`layout.py pex_analog`, the logic macro taken out) and wraps it as `kuwen_agc_chain`;
`chain.py --tile --logic routed` writes `build/netlist/kuwen_agc_chain_tile.spice`, which includes a
copy of it and names the logic model; the benches put the routed netlist of the tile's macro
(`kuwen.logic_macro.cosim_model()`, Icarus with the kit's cell models) in d_cosim instead of the
RTL's Verilator library. The chain's power from VDD over each frame goes to kuwen_tile's row
`power_vdd` (`build/results/cosim_figures_kuwen_tile.json`, bench `cosim_figures`).
Three things the tile needed, each found by a dead run:

- **One name to ngspice.** The tile's pins hold the macro's `clk` and the comparators' `CLK`;
  ngspice reads names case-insensitively, so inside the extracted subcircuit they were one node,
  bound to the macro's (wired to nothing): the comparators never clocked (slicer and HI stuck at
  0, LO at 1, the AGC at the top gain). The chain's copy of the extraction renames the macro's
  nets that differ from a chain pin by case alone (`chain.case_safe`: `clk` -> `logic_clk`).
- **No `reset` with Icarus.** The deck's op / alterparam / reset (the baseline from `vcmb`) brought
  the ivlng instance back with no ports ("mismatched XSPICE/co-simulator input counts: 26/0"); for
  the routed logic the baseline is read from the chain's own operating point instead (the same
  state, 0.901886 V both ways at tt 27 C).
- **Floating wires.** With the macro out its pins are metal with no DC path; the chain's operating
  point by source stepping did not converge in 8 CPU-minutes. The tile's decks carry
  `.option rshunt=1e18` (1e-18 S per node, a millionth of REF's 1e-12 S) and use ngspice's default
  algorithm for that operating point (about a minute).

Results (`make cosim-tile` rows, tt 27 C, 2026-12-17, `reports/kuwen_agc_tile_rcx_signoff.md`): 2 mVpp
+0.32 dB (0.519 Vpp), entry 17, settled 0, wake, 0/17 bit errors, VDD 44.77 uW; 200 mVpp +0.01 dB
(0.500 Vpp), entry 1, settled 12, wake, 0/17, VDD 44.56 uW; wrong code (20 mVpp): no wake. Three
decks side by side: 1441 s wall, 4214 s CPU (about 23 CPU-minutes a deck).

## CI time

`tests/test_agc.py` (`taskset -c 0,1`, KUWEN_JOBS=2, on the shared machine at a load of 15-20 on 8
cores, 2026-12-17): **1520 s wall, 1617 s CPU (user)**, 5 passed. Of it:
`test_cosim_stages_correlator_and_chain_at_five_levels` 1361 s (the stages bench, the two correlator
decks and the five chain decks of 2-200 mVpp in one pool of two: three rounds, each chain deck
430-590 s wall and 260-285 s CPU under that load, 170-240 s CPU when the machine was less loaded),
the proofs 128 s, the testbench 27 s (both widths, with the settling-from-reset pass), lint and
synthesis 2 s. Before: 203 s for the logic, stages and correlator, plus 874 s for the chain at two
levels (2 and 200 mVpp, decks of about ten CPU-minutes). On two free cores the test is bound by its
CPU: about 1617 / 2 s plus the last round's single deck, 14-15 min: not "well under 15 min", and a
gain over the two-level test only per level (4-5 CPU-minutes a level against about ten).

What made a chain deck cheaper (a 4 ms, 2 mVpp record, iterations of the transient; the largest
difference of OUT2 - REF and DET - REF at the middle of every bit against the deck as it was, the
last row against the second):

| deck | iterations | accepted / rejected steps | OUT2, DET difference |
|---|---|---|---|
| as it was (gear, clock an analog pulse, trtol 1 under XSPICE) | 77 502 | 18 332 / 4 678 | - |
| `set xtrtol=7` (ngspice lowers trtol to 1 with XSPICE devices) | 42 111 | 10 694 / 1 503 | 0.1, 0.5 mV |
| + clock and reset a digital `d_source` (no analog breakpoints) | 37 931 | 7 520 / 1 950 | 0.8, 0.9 mV |
| + trapezoidal integration, TMAX 10 us | 21 093 | 3 974 / 731 | 0.8, 0.8 mV |
| + KLU, xtrtol 15, only the written vectors saved | 16 604 | 3 161 / 190 | 6.5, 4.6 mV |

Then the bit decisions read as event nodes (no bridge edges), and the record from 36 to 32 bits
(preamble 15 from the settling bound from reset). Tried and not taken: reltol 2e-3 and device
bypass (both changed the AGC's decisions). What is left is the comparator clock: every edge of the
16 kHz clock takes about 28 time steps (ns steps through the latch's decision, then doubling to
TMAX), 64 edges a millisecond. Fewer comparator decisions per bit would be the next factor of two,
but that is a change of the logic's sampling (16 samples a bit) and its proofs.

## Hard macro for the receiver tile (issue 19; `make logic-layout`, `kuwen/logic_macro.py`)

The same `rtl/kuwen_agc.v`, at CODE_W 6 (the chain's width), as a placed and routed macro on the
kit's `sky130_fd_sc_hd` cells. Configuration in `pnr/`: `config.mk` (OpenROAD-flow-scripts at
`$FLOW_HOME`, platform sky130hd, run in `build/pnr/kuwen_agc`), `constraint.sdc` (the real clock,
32 kHz; inputs and outputs given 20 % of the period), `pins.tcl` (pins), `pdn.tcl` (supplies).

- **Synthesis reads the design with `read_slang`.** `SYNTH_HDL_FRONTEND = slang` makes the flow's
  synthesis (`scripts/synth_preamble.tcl`) call Yosys's built-in `read_slang` (no plugin is loaded)
  with `-D SYNTHESIS --keep-hierarchy --compat=vcs --ignore-assertions --top kuwen_agc -I rtl
  -G CODE_W=6`, instead of `read_verilog`; the test checks Yosys's own summary in the synthesis
  log ("2x read_slang", no read_verilog) and that the routed netlist holds no latch.
- **The kit's views.** `LIB_FILES`, `SC_LEF`, `TECH_LEF` (`sky130_fd_sc_hd__nom.tlef`) and
  `GDS_FILES` are given on the flow's command line from `$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd`
  (the platform keeps copies of its own; the kit's are used where they lie).
- **Pins.** All 48 signal pins on the north edge, met2, 2.76 um apart; from west to east the
  chain's (slice, lvl_hi, lvl_lo, comp_clk, det_rst, g1[0..5], g2[0..5]) then the tile's (clk,
  rst_n, wake_code, wake_thr, wake, bit_stb, bit_val, gain_idx). The tile turns the macro so that
  this edge faces the chain. Supplies `DVDD`/`DVSS` (digital, apart from the analog ones) are met4
  stripes over the full height; met5 is left to the tile. Every port is buffered inside the macro.
- **Gate-level simulation** of the routed netlist (`6_final.v`) with the kit's Verilog models
  (`primitives.v`, `sky130_fd_sc_hd.v`, `-DFUNCTIONAL -DUNIT_DELAY=#1`) in Icarus, running
  `tb/tb_kuwen_agc.sv` itself through a generated copy whose edits are listed in
  `logic_macro.gls_testbench()` (no parameters on the netlist; start code forced on the gain index
  flops' Q nets; comp_clk seen 2 ns late by the testbench's model, for the flops' 1 ns clock-to-Q;
  two internal names of a trace print as 0). Verilator was tried first and cannot take the kit's
  models: two `sky130_fd_sc_hd__dfrtp_1` in a shift register shoot through in Verilator 5.046 (the
  second flop takes the new value at the first edge, with or without UNIT_DELAY), and the routed
  netlist gave 1440 FAIL lines there while it passes with the cells' Liberty functions and in
  Icarus (which shifts correctly), so the kit models run in Icarus. Planted fault: g1[5]'s flop stuck at its reset
  value must fail a settling case (it does: output 11.1 dB re 1 Vpp at 200 mVpp).
- **In d_cosim.** The routed netlist runs inside ngspice's `d_cosim` through Icarus (`ivlng`,
  with the kit's models), behind a wrapper with the RTL library's port order:
  `kuwen.logic_macro.cosim_model()` returns the `.model` line that replaces the Verilator library's
  in `cosim.digital_bench`. On the same digital bench (level under the window, then over it for
  35 ms) every output agrees with the RTL library at every sample (5169 samples, the AGC walking
  17, 16, 14, 10, 2, 0); this is the path for the tile's co-simulation with the routed logic.
- **Sign-off.** Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol, beol) on the GDS; LVS: Magic
  extraction of the GDS (kit cells extracted from their layout) against the powered netlist over
  the kit's cell SPICE in netgen with `sky130A_setup.tcl`; a copy of the netlist with one NAND2
  removed must not match.
- **Hand-over** (`kuwen.logic_macro.macro()`): `build/logic/kuwen_agc/kuwen_agc.gds`, `.lef`,
  `.pwr.v` (powered), `.v`, `_typ.lib`, `macro.json` (size, pins, supplies, figures). The figures
  are in `reports/kuwen_agc_macro.md`.
