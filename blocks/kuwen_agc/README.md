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
  (the platform's own copies differ from the kit's files).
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
  two internal names of a trace print as 0). Verilator was tried first: it ignores the UDP flops'
  delay and the flops raced (1440 FAIL lines on a netlist that passes with the cells' Liberty
  functions), so the kit models run in Icarus. Planted fault: g1[5]'s flop stuck at its reset
  value must fail a settling case (it does: output 11.1 dB re 1 Vpp at 200 mVpp).
- **Sign-off.** Magic `drc(full)` and KLayout `sky130A_mr.drc` (feol, beol) on the GDS; LVS: Magic
  extraction of the GDS (kit cells extracted from their layout) against the powered netlist over
  the kit's cell SPICE in netgen with `sky130A_setup.tcl`; a copy of the netlist with one NAND2
  removed must not match.
- **Hand-over** (`kuwen.logic_macro.macro()`): `build/logic/kuwen_agc/kuwen_agc.gds`, `.lef`,
  `.pwr.v` (powered), `.v`, `_typ.lib`, `macro.json` (size, pins, supplies, figures). The figures
  are in `reports/kuwen_agc_macro.md`.
