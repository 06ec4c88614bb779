# Kuwen: baseband gain stage and AGC for a sub-microwatt OOK wake-up receiver (SKY130, 1.8 V)

On a fresh machine:

```
make          # sets up .venv, checks the tools, runs the flow on the default design
make test     # runs the tests (what .ci/run calls)
```

`make` runs the flow as numbered stages (`== stage 5/12: make layout ==`, each stage's time, and
within the benches `[... benches] 7/12 simulations done`): tools, gm/ID sweeps, hand model,
milestone review, layout, every block's CI benches and Monte Carlo, DRC, LVS, layout rules, R+C
extraction, every extracted block's benches, datasheets. A failing stage is named and the flow goes
on. It ends with `make signoff` (`kuwen/release.py`): every spec row of every block with its worst
value and corner for the schematic and the extracted netlist, beside our limit and the brief's
figure, then DRC, LVS, round trip and rules per cell. It exits non-zero if any row, check or stage
fails, or if a view is missing, and it writes **`OPEN.md`, the one list of figures not yet met**.

## Blocks

One folder per block under `blocks/`, holding what a designer looks for when picking the block up:

| block | what it is | sign-off report | datasheet |
|---|---|---|---|
| [`kuwen_amp`](blocks/kuwen_amp/README.md) | three-stage SMFFC amplifier into the 20 pF `cap_mim_m3_1` hold capacitor | `reports/kuwen_amp_signoff.md` | `docs/kuwen_amp.md` |
| [`kuwen_ptat`](blocks/kuwen_ptat/README.md) | PTAT bias: delta-VBE/R core (`pnp_05v5` 1:8, `res_xhigh_po` 0.35 x 45.2 um) at a third of IOUT, start-up, two copies; mirrors sized by the kit's Pelgrom coefficients | `reports/kuwen_ptat_signoff.md` | `docs/kuwen_ptat.md` |
| [`kuwen_pga`](blocks/kuwen_pga/README.md) | capacitive-feedback gain stage around `kuwen_amp`, 6-bit binary MiM bank, gain n/2 (-6 to +29.96 dB), biased by `kuwen_ptat` | `reports/kuwen_pga_signoff.md` | `docs/kuwen_pga.md` |
| [`kuwen_envdet`](blocks/kuwen_envdet/README.md) | envelope (level) detector: peak detector closed around an OTA, reset instead of leak, 6 pF MiM hold, zero-signal replica REF, PTAT-copy bias (0.1 uA) | `reports/kuwen_envdet_signoff.md` | `docs/kuwen_envdet.md` |
| [`kuwen_comp`](blocks/kuwen_comp/README.md) | clocked StrongARM comparator (PMOS input, SR-latched output) and the AGC threshold cell `kuwen_compref` (REF buffer and res_xhigh_po string) | `reports/kuwen_comp_signoff.md` | `docs/kuwen_comp.md` |
| [`kuwen_agc`](blocks/kuwen_agc/README.md) | AGC of the two cascaded gain stages and 16-bit wake-code correlator (Verilog, one 32 kHz clock), co-simulated in ngspice (`d_cosim`, library from `ngspice vlnggen`) with the transistor chain; the same RTL synthesized (Yosys `read_slang`) and routed (OpenROAD-flow-scripts, kit `sky130_fd_sc_hd`) as the tile's hard macro | `reports/kuwen_agc_signoff.md`, `reports/kuwen_agc_rcx_signoff.md`, `reports/kuwen_agc_macro.md` | `docs/kuwen_agc.md` |
| [`kuwen_tile`](blocks/kuwen_tile/README.md) | the receiver tile: `kuwen_agc_chain` (two `kuwen_pga` with 20 pF hold caps, PTAT, bias mirrors, `kuwen_envdet`, `kuwen_compref`, three `kuwen_comp`) and the `kuwen_agc` macro, placed, routed, filled and signed off | `reports/kuwen_tile_signoff.md` | `docs/kuwen_tile.md` |

Each folder: `spec.yaml` (one row per figure: name, brief's figure, our limit, unit, reason for any
difference, the bench that measures it; and the pins with type and direction), `params.yaml`,
`generator.py` (Hdl21), `benches.py` (ngspice decks and their measurements, the Monte Carlo),
`layout.py` (Python-generated Magic Tcl walking the same Hdl21 module), `faults.py` (planted
faults), a README, and a three-line `Makefile` over the shared `make/block.mk`
(`make -C blocks/kuwen_ptat check`). `__init__.py` declares the block (`BLOCK = Block(...)`).

The flow knows a block from its folder alone (`kuwen/block.py` reads `blocks/*/` and any folder in
`$KUWEN_BLOCKS`); no other file lists blocks or cells. A new block is a new folder of its own
files: `tests/test_blocks.py` copies `tests/cases/blocks/kuwen_rtest` (one kit resistor with its
spec, bench and layout) into a temporary folder and runs it through the sign-off engine, the
layout flow (DRC on both decks, LVS) and the sign-off table.

**The spec rows schedule the work.** A row's `bench:` names the bench that measures it (one of its
block's `benches`, `mc` for its Monte Carlo, or `layout_area`); a row naming a bench the block does
not have is an error when the spec loads. `python -m kuwen.signoff --block B --rows gbw` runs only
the `ac` deck; the planted faults run only the benches of the rows they must fail.

## Targets (the flow, in order)

| target | what it does | writes |
|---|---|---|
| `make setup` | creates `.venv` with `requirements.txt` (hdl21, sky130-hdl21, numpy, scipy, sympy, matplotlib, PyYAML, pytest, cace) | `.venv/` |
| `make tools` | checks ngspice, magic, netgen, klayout on PATH and `$PDK_ROOT/sky130A`; stops with a clear message if one is missing | - |
| `make gmid` | ngspice gm/ID sweeps (nfet/pfet, std and lvt, five corner sections, tt at -20/27/85 °C); lookup tables; the amplifier's sizing | `reports/sizing.md`, `reports/gmid/`, `blocks/kuwen_amp/params.yaml` |
| `make hand` | the amplifier's hand model (`blocks/kuwen_amp/hand/`): SMC/SMFFC from the node equations, poles and zeros, stability, MiM density, PSRR | `reports/hand_model.md` |
| `make milestone` | review of the brief's table with the hand model; AGC gain plan | `reports/milestone1.md` |
| `make bias` | PTAT characterisation over temperature, corners, both model libraries, start-up | `reports/kuwen_ptat.md` |
| `make netlist` | every block's Hdl21 netlist, checked to hold kit devices only | `build/netlist/` |
| `make sim` | every block's benches, short form, tt 27 °C | `build/results/` |
| `make corners` | every block's benches, full form, at the 77 cases of `kuwen/cases.py` FULL (below) | `build/results/` |
| `make mc` | every block's Monte Carlo, full sample count (300; the gain stage 100 per code) | `build/results/` |
| `make check` | every block at the CI cases (tt 27 °C, ss 85 °C, ff -20 °C and `ss-rhch_-20`, short benches) and its CI Monte Carlo; every row against its spec; exit 1 on a failing row | `build/spec/<block>.json`, `reports/<block>_signoff.md` |
| `make check-full` | the same at every corner and the full Monte Carlo | same |
| `make layout`, `drc`, `lvs`, `rules`, `pex` | every block's cells: Magic layout, both DRC decks, LVS with sizes and the round trip, the layout rule script, R+C extraction | `build/`, `reports/<cell>_layout.png` |
| `make postlayout` | every extracted block's benches at the CI cases and its CI Monte Carlo on its extracted netlist (view `rcx`) | `reports/<block>_postlayout.md` |
| `make datasheet` | `docs/<block>.md` from the records | `docs/` |
| `make cace` | `cace/<block>.yaml` in the CACE 5.2 datasheet format | `cace/` |
| `make signoff-full` | every block over the 77 cases and both Monte Carlos (`tt_mm`, `mc_mm`), schematic then extracted, in resumable parts (`ONLY=`, `PARTS=`); records name their commit, tree, form and netlist; `python -m kuwen.records merge` combines clones; `FORM=short\|full` | records, `reports/signoff_full.md` |
| `make kpex`, `make coupling` | KLayout-PEX (the second extractor) in `.venv-kpex` (Python 3.12); the gain stage's couplings by both extractors and the cross-check on the bank | `.venv-kpex/`, `reports/coupling.md` |
| `make views` | xschem symbols and schematics, LEF abstracts, Verilog-A models, each checked | `views/`, `reports/<cell>_symbol.png`, `reports/views.md` |
| `make agc-logic` | kuwen_agc: Verilator lint and testbench, Yosys synthesis (no latches), SymbiYosys proofs | - |
| `make cosim`, `cosim-full`, `cosim-postlayout` | kuwen_agc co-simulated (d_cosim) with the transistor chain at tt 27 °C; the 2 dB sweep of 2-200 mVpp; the extracted chain | `reports/kuwen_agc*_signoff.md` |
| `make logic-layout`, `make logic-macro` | kuwen_agc's RTL through Yosys `read_slang` and OpenROAD-flow-scripts (sky130hd, kit cells) into a hard macro; gate-level simulation, DRC, LVS; `logic-macro` reuses views made from the same inputs | `build/logic/kuwen_agc/`, `views/lef/kuwen_agc.lef`, `reports/kuwen_agc_macro.md` |
| `make cosim-tile` | kuwen_agc's range and wake benches on the extracted tile with the routed logic (Icarus in d_cosim), tt 27 °C; the tile's power row | `reports/kuwen_agc_tile_rcx_signoff.md` |
| `make -C blocks/kuwen_tile layout drc lvs pex` | the receiver tile: floor plan, routing and fill; DRC on the filled tile (both decks, density), LVS of the drawn tile; the analog part extracted with R, C and coupling as `kuwen_agc_chain` | `build/layout/kuwen_tile/`, `build/pex/kuwen_agc_chain_tile.rcx.spice` |
| `make faults` | every block's planted faults applied to a copy in `build/faults/`; exit 1 if one is missed | table on stdout |
| `make signoff` | the sign-off table from the records on disk (`make` ends with it); exit 1 on any failure or missing view; writes `OPEN.md` | `OPEN.md` |
| `make open` | writes and prints `OPEN.md` (CI prints it at the end of every run) | `OPEN.md` |
| `make release` | tags a release; refused while the sign-off fails or `OPEN.md` holds a row | git tag |
| `make test` | pytest: every block's CI sign-off, post-layout at tt, planted faults, registry, release views, bad input | - |
| `make clean` | removes `build/` | - |

Every block target also runs in one block: `make -C blocks/<block> sim|corners|mc|check|check-full|layout|drc|lvs|rules|pex|postlayout|faults|datasheet`.

## The list of figures not yet met

`OPEN.md` is written by `make signoff` (and `make open`) from the records
(`build/spec/<block>.json`): every brief figure that a measured worst case does not meet at any
corner, schematic or extracted; every row that fails our own limit; every row with no record. Then
the hand-kept part, `OPEN.hand.md`: what the brief asks that is not built yet, one line each with
the issue that builds it. CI prints it at the end of every run, whether the tests passed or not.
`make release` refuses while it holds a row. Nothing in the test suite is skipped or marked
expected-to-fail.

## Benches

Shared conventions live in `kuwen/bench.py`: the deck header (model library at the case's corner,
temperature, solver options, the DUT's netlist, the Monte Carlo seed), the 20 pF hold capacitor of
16 `cap_mim_m3_1` squares with the bottom-plate capacitance to substrate added from the kit's
`cm3f`/`cm3fsw` coefficients, and the OOK noise band. Every DUT copy has its own supplies; bench
sources are ideal and live only in the decks. Measurements shared by the blocks (crossing, settling,
the least-squares THD fit, band corners, integrated noise) are in `kuwen/measure.py`; cases and
corner sets in `kuwen/cases.py`; the ngspice runner in `kuwen/ngspice.py`.

- `kuwen_amp`: `ac` (supply current, open loop with an R-C DC servo, loop gain by voltage
  injection, PSRR+/-, CMRR, `.noise`), `swing` (open-loop DC gain at output levels set through the
  servo), `step` (slew up/down in unity gain, 1 % settling of capacitive closed loops at gain
  codes), `thd` (coherent 4-cycle fit at 0.8 Vpp, 1 kHz, top gain code); Monte Carlo: ten copies a
  deck, offset and phase margin.
- `kuwen_pga`: `ac` (gain per code, band corners, PSRR+), `noise`, `step` (every bank bit and the
  top code in CI), `gain_change` (the code switched with a held input present, charge injection
  included), loop phase margin from the closed-loop response, `thd`; Monte Carlo at codes 1, 32
  and 63.
- `kuwen_ptat`: `dc` (IOUT into 0.65 V, supply current, IOUT over VDD 1.71-1.89 V and over
  -20..85 °C), `startup` (VDD ramped in 10 us, no initial guess); Monte Carlo of IOUT.

- `kuwen_envdet`: `tran` (ten copies after a reset: 0-1.2 Vpp OOK at 1 kbit/s, 1010 preamble, 15
  zeros, 1010; one with a 20 mV VDD sine: transfer, k, attack, droop, ripple, input range,
  zero-signal offset, supply current, PSRR); Monte Carlo: gain at 0.5 Vpp and zero-signal offset.
- `kuwen_comp`: `tran` (overdrive ladder 1 mV-10 uV, common-mode range, kickback on capacitive
  nodes, energy, OUT held), `offset` (tracking-loop offset, hysteresis staircase, `kuwen_compref`
  operating point); Monte Carlo: comparator offset and threshold spread.
- `kuwen_agc`: `stages` (the logic's codes on the two transistor stages), `code_right`/`code_wrong`
  (the correlator through the d_cosim library), `range_<level>`, `noise`, `wrong_code` (the whole
  chain).

Monte Carlo draws each copy's mismatch from the kit's `tt_mm` section with a fixed `.option seed`;
`--mc-corner mc_mm` draws process and mismatch from the kit's `mc` section.

## Corners

A case is a MOS corner, a resistor/MiM corner, a temperature and a supply (`kuwen/cases.py`). The
R/C corners are the kit's `ll`/`hh`/`hl`/`lh` resistor and MiM lines, read where they lie in the
kit's library and swapped into the MOS corner's section by the deck header (`kuwen/pdk.py`); they
are named for what they move: `rlcl`, `rhch`, `rhcl`, `rlch` (keys such as `ff-rlcl_85`). The full
set is 77 cases: five MOS corners at -20/27/85 °C, the two supply cases, and five MOS corners by
four R/C corners by three temperatures. CI adds `ss-rhch_-20` to its three cases. The kit writes the
process spread of its sheet resistances as `GAUSS(0,rel,1)`, which ngspice evaluates as zero, so the
process Monte Carlo (`mc_mm`) leaves `res_xhigh_po` at nominal and the R/C corners carry the
resistor's spread (a test holds this fact). `make signoff-full` ran on this machine for the blocks
before the merge of the 6-bit gain stage (`reports/signoff_full.md` says what ran and what did not).

## Gain stage

`kuwen_pga` (pins `VDD VSS VIN OUT G0..G5`): `kuwen_amp` with `CMFULL` low (one 0.98 pF Miller
square) in capacitive feedback, Cf = 2 Cu, a 6-bit binary bank of 1..32 Cu. Gain n/2 for n = 1..63
(-6 to +29.96 dB); the brief's 0/6/12/18/24/30 dB are codes 2/4/8/16/32/63. The idle plates sit on
the PTAT VCM through a 2 uA unity-gain buffer (4 tail units, pair W 8), so the loop's feedback factor is 2/(65 + Cpar/Cu),
about 1/36, at every code. Milestone one's 100 us settling revision rested on the unity-gain
stability rule and is withdrawn (`blocks/kuwen_amp/hand/loop.py`, `reports/milestone1.md`): the
settling rows hold the brief's 10 us. A gain change dumps the leaving bank group's plate and bus
charge (80 fC schematic, about 240 fC extracted) onto the idle plates' node, and the 62 idle units
carry its dip to the output 31 times larger: the buffer's current sets how fast it recovers. With
the 2 uA buffer, at the CI cases: 1 % settling 9.5 us or less after an input step, 8.4 us or less
after a gain change (was 12.1 us at ss-rhch -20 C with 1 uA), loop phase margin 64° or more (62.1°
worst in Monte Carlo); extracted with coupling at tt: 7.7 / 7.2 us (was 12.4 us after a gain
change). Extracted at ss-rhch -20 C it still fails: 10.2 us after a step and 12.3 us after a gain
change (`OPEN.md`). Tried and rejected, with reasons in `blocks/kuwen_pga/params.yaml`: a MiM decap
on the idle-plate node (12.5 us), a 0.73 pF Cm (54.7° at ss 85 C), break-before-make drivers. `kuwen_amp` with `CMFULL` high (12.5 pF) keeps its
unity-gain rows (GBW 262 kHz, PM 63.7° worst). The AGC reads its ladder from `kuwen/gain_plan.py`:
two stages, 18 steps from 6 to 48.5 dB, largest step 2.92 dB. The stage's supply limit is 16.5 uA
(was 15; reason in the spec). Its supply follows `res_xhigh_po`: low resistance at 85 °C raises
every PTAT current. The PTAT's leaner core (a third of IOUT, `blocks/kuwen_ptat/README.md`) brings
the stage to 16.26 uA at ff-rlcl 85 C (was 17.42), 0.24 uA inside the row; the resistor trim that
would remove the dependence is described there, not built.

`blocks/kuwen_pga/generator.py` builds it with a pseudo-resistor DC feedback, a VCM of PTAT current
through `res_xhigh_po` over a `pnp_05v5` diode (0.95-0.87 V over -20..85 C), and `kuwen_ptat`
(delta-VBE/R core with start-up and two PMOS copies, IOUT and IVCM). PSRR+ rests on two things:
the PTAT core's two devices whose drains follow VDD are sized to stay in saturation, and INP's VCM
filter capacitance equals INN's Cin + Cf (65 units with the 6-bit bank). Sizes in
`blocks/kuwen_pga/params.yaml` and `blocks/kuwen_ptat/params.yaml`. `make bias` characterises the
PTAT bias over temperature, corners and both model libraries and checks its start-up
(`reports/kuwen_ptat.md`). `make -C blocks/kuwen_pga check` runs the gain-stage benches at the CI
cases plus a 30-copy Monte Carlo per code (1, 32, 63). The full form of the settling benches (all 63
codes, 67 code changes) runs as 8 step decks and 9 gain-change decks per case (`Bench.parts` in
`kuwen/block.py`, joined by `kuwen.signoff.merge_parts` before measuring); `check-full` of the
6-bit stage with it has not been run (over 20 CPU-hours at two jobs; `OPEN.md`).

The 5-bit stage before it passed all 182 records at the 15 MOS cases with 100 copies per code
(2026-12-16); the records below are its history, kept for the solver fixes they explain.

Three changes since the run that failed 10 records:

- **Operating point at cold corners.** At tt -20 C, ngspice's default gmin stepping landed on a
  non-physical root of the `res_xhigh_po` model: its body resistance grows with |V| through the
  voltage coefficient, so its current saturates, and the PTAT core's e2 sat at -1.9e8 V with the
  core off. The summing node, the filtered VCM and the pseudo-resistor taps have DC paths only
  through pseudo-resistors of 1e14 ohm and more at -20 C, weaker than the solver's own gmin shunts.
  A second analysis that started from the first one's solution fell into a gmin-made latched state
  (OUT at VDD). The fixes:
  - The schematic benches find their operating point by source stepping alone (`gminsteps=0`).
    200 spice3 gmin steps found it too, but left a leak on every node in the transient after it:
    the extracted amplifier's THD bench ramped to the rail within 2 ms. Extracted netlists keep
    ngspice's default algorithm, because source stepping left the same leak in the extracted
    stage's transients.
  - A `.nodeset` first guess on those nodes.
  - `reset` between the operating point and the AC analysis.
  - Gear integration for the transient benches: with trapezoidal steps, the tt -20 C step bench
    stopped at its falling edge.
  - THD only counts at its specified swing: a flat output gives no figure, and the row fails.

  The code is in `kuwen/bench.py` `header` and `blocks/kuwen_pga/benches.py` `stage`. The PTAT's
  start-up from a supply ramp is still checked without any guess (`make bias`), and a test holds
  tt -20 C.
- **PSRR+ at cold corners: a circuit change.** The input pair's gate capacitance couples its tail,
  which follows VDD, onto both inputs. INN sees Cin + Cf = 33 units at every code, but the
  filtered VCM on INP had 20. With unequal impedances the ripple is differential. The filter is now
  33 units (`blocks/kuwen_pga/params.yaml` `vcm.filter_units`), so the ripple is common-mode and
  cancels. PSRR+ at code 31 went from 41.7 to 68.5 dB at sf -20 C and from 52.7 to 82.9 dB at tt 27 C.
- **THD by a least-squares sine fit** (fundamental, four harmonics, offset and a straight line)
  over the coherent window, for the amplifier and the gain stage (`kuwen/measure.py` `thd_fit`). Without
  drift it equals the FFT's bins. A slow baseline ramp no longer leaks into the harmonic bins. The
  ramp first seen (-52 dB at ff -20 C) was the solver leak above, which is now removed at its
  source. A test on a synthetic window with known harmonics and a ramp checks the fit.

Known measurement limit: the `hp_corner` row reads 0.198 Hz at every corner up to 27 C. That figure
is set by the solver's gmin (1e-12 S on every junction against Cf = 200 fF), not by the
pseudo-resistors. With gmin 1e-14 the code-1 corner at tt 27 C falls to about 5 mHz. The row's
limit (2 Hz) is met either way; the benches do not yet lower gmin.

## Layout, verification and post-layout

Python writes Magic Tcl, one generator per cell in its block's folder (shared pieces, the row placer
`rows.py`, the MiM array `mim_array.py` and the kit resistor and pnp array `kit_devices.py`, in
`kuwen/layout/`); every device comes from the kit's generators (`magic::gencell sky130::...`), sizes from the same Hdl21 module or parameter file as
the schematic. Generated `.mag`/GDS stay in `build/layout/<cell>/`.

| cell | generator | what it is | DRC (Magic / KLayout) | LVS | rules |
|---|---|---|---|---|---|
| `kuwen_amp` | `blocks/kuwen_amp/layout.py` over `rows.py` | the whole amplifier; Cm as a 0.98 pF square plus a 2 x 4 array of 1.44 pF behind the CMFULL gate; 0.0332 mm² | 0 / 0 | match, sizes | pair common-centroid, dummies on four sides, guard ring closed |
| `kuwen_pga_bank` | `blocks/kuwen_pga/bank_layout.py` | the gain stage's 63-unit input bank and 2-unit Cf, 5 x 13 common-centroid core, dummy ring; 0.0133 mm² | 0 / 0 | match, sizes | bank groups' centroids coincide |
| `kuwen_cl20p` | `blocks/kuwen_amp/hold_cap.py` over `mim_array.py` | the 20 pF hold capacitor | 0 / 0 | match, sizes | - |
| `kuwen_pga` | `blocks/kuwen_pga/layout.py` over `rows.py` | the whole gain stage. Its own MOS (switches, inverters, pseudo-resistors) sit in rows. The cells below are placed in one line and joined to the trunks on metal3 bars from their read-back pins; 0.228 mm² | 0 / 0 | match, sizes; `kuwen_amp` and `kuwen_ptat` matched as cells, the rest flat; pnp counts and both resistor lengths checked | - |
| `kuwen_vcmref` | `blocks/kuwen_pga/vcm_layout.py` | VCM string: res_xhigh_po (58 um) over a 2 x 2 pnp_05v5 array | 0 / 0 | match, sizes, round trip | - |
| `kuwen_envdet` | `blocks/kuwen_envdet/layout.py` over `rows.py`, `mim_array.py` | MOS rows and the C_H and C_R MiM cells; seven pins on metal4 at the top edge; 0.0173 mm² | 0 / 0 | match, sizes | - |
| `kuwen_comp` | `blocks/kuwen_comp/layout.py` over `rows.py` | comparator in mirror-symmetric rows about one centre line, input pair common-centroid (4 units a side, ABBA about the tail) with end dummies, each differential pair of nets on adjacent equal tracks, alternating; pins on metal4 at the top edge; 0.0037 mm² | 0 / 0 | match, sizes | - |
| `kuwen_compref` | `blocks/kuwen_comp/compref_layout.py` over `rows.py`, `kit_devices.py` | REF buffer OTA and a res_xhigh_po string; about 0.02 mm² | 0 / 0 | match, sizes, round trip | - |
| `kuwen_ptat` | `blocks/kuwen_ptat/layout.py` over `rows.py` | the gain stage's PTAT bias: MOS rows, 3 x 3 pnp_05v5 array (Q1 in the centre, Q2's eight units around it), res_xhigh_po with its tap ring; 0.0208 mm² | 0 / 0 | match, sizes; pnp count per emitter and resistor length checked on the extraction | - |
| `kuwen_agc` (logic macro) | `blocks/kuwen_agc/pnr/` (OpenROAD-flow-scripts, `kuwen/logic_macro.py`) | the AGC/correlator RTL synthesized with Yosys `read_slang` (`SYNTH_HDL_FRONTEND = slang`) onto the kit's `sky130_fd_sc_hd`, placed and routed in a fixed 155.48 x 97.92 um outline; 498 cells, 43 % utilisation, +25 us setup slack at 32 kHz; pins on metal2 at the north edge, DVDD/DVSS metal4 stripes; gate-level simulation of the routed netlist (Icarus, kit models) passes the logic's testbench | 0 / 0 | match (Magic extraction against the powered netlist over the kit's cell SPICE) | - |
| `kuwen_tile` | `blocks/kuwen_tile/layout.py` (floor plan and router read every instance and net from `kuwen_agc_chain`), `kuwen/layout/fill.py` | the whole tile: stage 1 and stage 2 with their hold caps, the comparators/detector/reference/bias/PTAT row, the logic macro in its own p-tap ring on DVSS (SUBCUT under it), DVDD/DVSS apart from VDD/VSS up to the pins; the kit's `wafflefill(tiled)`; 1185.75 x 873.2 um | 0 / 0, density inside the kit's window on every layer | match (chain + macro, pins, sizes) | - |

- `rows.py` places kit MOS units (one finger, own tap ring) in rows; every terminal rises on metal2 to
  one metal3 track per net in the channel above its row; nets leaving a row run on metal4 trunks,
  where the pins are labelled in the schematic's order. One row per channel and one direction per
  metal make it clean by construction, which both decks confirm.
- Input pair: three rows of four, `BABA / ADBD / ABBA` (M1 = A, M2 = B, D dummy), a dummy at each end
  and a dummy row above and below; the first stage (pair, tail, mirror) sits inside a p-tap ring.
- `make drc`: Magic `drc(full)` and `sky130A_mr.drc` with feol and beol, on the GDS read back.
  `make lvs`: Magic extraction of the GDS, netgen with the kit's setup; pass only on "Circuits match
  uniquely." without property errors. The layout's dummies are added to the schematic netlist LVS uses.
- `make rules` (`rules.py`): flattens and extracts the GDS in Magic, so every device comes with its
  position and nets, and checks the pair's centroids (0.000 um apart), dummies on every side, one
  closed tap ring (KLayout, holes of the merged tap layer) around the whole first stage, and the
  bank groups' centroids.
- `make pex` writes `build/pex/<cell>.rcx.spice` for every cell whose layout module sets `PEX`
  (`kuwen_amp`, `kuwen_ptat`, `kuwen_pga_bank`, `kuwen_pga`; same subcircuit names and pins as the
  schematics): flattened Magic extraction with `extract do resistance`,
  `extresist`, `ext2spice extresist on`, cthresh and rthresh 0. Written choices, in
  `kuwen/layout/pex.py`: VDD/VSS are not resistively extracted (ideal bench sources; 25 000 tap-ring
  resistors took one bench to 10 GB); the substrate capacitance that `extresist` drops on resistive
  nets is put back, lumped; resistors under 1 ohm are merged afterwards (down to 8 milliohm, 16
  decades from the gain stage's pseudo-resistors broke the operating point); and **coupling
  capacitance is on at a one-unit halo**. Magic 8.3.629 counts the fringe from a shape's edge onto
  another layer once per internal unit of halo (5 nm) with no decay, which is where the 988 fF
  "gate-drain coupling" on one pair unit came from (`tests/test_coupling.py` reproduces it: two lines
  3 um apart read 127 fF, 200 times the tech's coefficient). At one unit each fringe counts once; each
  kit device is also extracted alone once and its own terminal coupling taken off the cell (a MiM
  unit's plate-to-plate coupling is already in its model). The one-unit halo misses same-plane
  sidewall coupling and fringe onto shapes not directly under an edge. KLayout-PEX, a second
  extractor (`make kpex`, `kuwen/layout/kpex.py`), cross-checks the total capacitance of every
  signal net of `kuwen_pga_bank` (Magic / KLayout-PEX within 0.9-2.6, measured 1.4-2.4: Magic counts
  each fringe at full coefficient, and twice on a crossing). `reports/coupling.md` lists the
  couplings that set this design's accuracy (summing node to OUT 10.7 / 5.6 fF, summing node and
  filtered VCM to VDD, gain bits to the summing node) by both extractors.
- `make postlayout` runs every extracted block's benches at the CI cases and its CI Monte Carlo on
  its extracted netlist (`view: rcx` records in `build/spec/<block>.json`) and writes
  `reports/<block>_postlayout.md`, schematic and extracted side by side. Benches use the KLU
  solver (2.7x faster on extracted netlists; not for `.noise`, which ngspice 45 lacks under KLU),
  and extracted decks run no more at once than free memory allows (2.5 GB each).
- The gain stage's extracted view is the whole `kuwen_pga` extracted flat with R and C: amplifier,
  bank, PTAT, VCM string, switches and pseudo-resistors. The extracted nets keep their layout
  labels, so the benches find the nodes they set first guesses on (`blocks/kuwen_pga/benches.py` `names_of`). The stage with only the
  amplifier and bank extracted stays for the bank's planted fault (`blocks/kuwen_pga/partial.py`).
- `make faults`: see below. `make datasheet` writes `docs/<block>.md` (pins with type and
  direction, min/typ/max over corners and Monte Carlo, schematic and extracted columns, brief's
  figure); `make cace` writes `cace/<block>.yaml` in the CACE 5.2 datasheet format, which a test
  loads with the `cace` package (2.13.0).

The kit has no parameterised pnp: `sky130_fd_pr__pnp_05v5_W0p68L0p68` is the kit's generator, and
it places the kit's drawn device. The resistor comes from `sky130_fd_pr__res_xhigh_po_0p35`, the only
width that generator offers, and Magic extracts it under that name. In the combined model library
that device is the generic `res_xhigh_po` at w = 0.35 um, which the benches simulate. The LVS
netlist therefore names it as drawn (`blocks/kuwen_ptat/layout.py` `schematic_netlist`). netgen compares both kit
devices only as black boxes, by pins. So `make lvs` also reads the extraction for them and checks
the number of pnp units on each emitter net and the resistor's length against the schematic
(`kuwen/layout/lvs.py` `round_trip`). Two planted faults hold this: the resistor drawn 2 um longer,
and Q1's emitter shorted to Q2's.

The VCM decoupling (10 units) and the INP filter (33 units) are MiM arrays from the same
generator as the hold capacitor (`kuwen/layout/mim_array.py`, any side and array). `make rules` also measures the
pnp array: Q1's unit and Q2's eight share one centroid (0.000 um apart; rule `pnp_cc`, and a test
swaps Q1 into a corner to see it fail). Not done yet: the Monte Carlo of the extracted stage in CI
(it runs in `make postlayout`), and a compact floor plan (the stage's 0.245 mm² is mostly
routing channels).

## Planted faults

Each block lists its own in `blocks/<block>/faults.py`: a spec fault is an edited netlist run
through the benches of the rows it must fail, a layout fault an edited layout script that DRC, LVS,
the round trip or the rule script must fail. `make faults` (`kuwen/faults.py`) applies each to a
copy in `build/faults/` and prints fault, check, caught:
the stage's Cm at a quarter of 4·beta·gm1·CL/Gmeff (phase_margin_stage row), output device ML at a
quarter width (PM or GBW), the 16x bank group cut in the gain-stage netlist (gain-step row), hold cap
and bank MiM spacing cuts (DRC), the guard ring removed (layout rules), M5A drawn 0.1 um longer (LVS
property error), INP and INN shorted and the IBIAS trunk opened (LVS), the 16x bank group's vias
removed in layout (LVS, and the gain-step row of the stage with that extracted bank), the hold cap's
open and short (LVS), the PTAT's resistor drawn 2 um longer (round trip) and Q1's emitter shorted to
Q2's (LVS), the detector's OTA pair unequal (offset rows) and C_H cut from OUT (LVS), the
comparator's input pair unequal (offset row) and MINN's gate via removed (LVS), the AGC's stage-1
gain MSB stuck at 0 in a copy of the Verilog (`stages_gain_error`) and a correlator bit stuck
(`code_wrong_wake`): 21 faults. It exits 1 if one is missed. `make test` runs `make faults` itself
and asserts the table: 21 of 21.

## CI time

The last landed CI (stop 20's code) passed in 2275 s. This session's merge adds the logic macro, the
tile, the chain at five levels and the extracted comparator's rows. Measured alone on two cores
(`taskset -c 0,1`, KUWEN_JOBS=2) on this shared machine under a load of 12-20, 2026-12-17:

| test file | time on two cores |
|---|---|
| `test_agc.py` (logic, proofs, stages, correlator, the chain at 2, 6.3, 20, 63, 200 mVpp) | 1520 s (1617 s CPU) |
| `test_logic_layout.py` (ORFS place and route, GLS, DRC, LVS, d_cosim of the routed netlist) | 347 s |
| `test_tile.py` (tile with the cached fill, Magic DRC of the drawn tile, KLayout and density of the filled one, LVS) | 135-211 s |
| the tile's three faults in `make faults` (a fresh fill included) | 244 s |
| `test_comp.py` (schematic CI sign-off with 10 copies, the extracted comparator at tt) | 277 s (quiet machine) |
| `test_envdet.py` | 213 s (quiet machine) |

**The whole `make test` was not timed on two cores for this code**: a two-core run under this load
did not finish inside the session. A run on six cores is recorded in the session note. The chain
test is bound by its CPU (five decks of 170-285 CPU-s); fewer comparator decisions per bit would be
the next factor of two. ngspice jobs run one thread each (`.spiceinit`: `set num_threads=1`):
without it, ngspice spreads OpenMP threads over every core of the machine, whatever the affinity.

Magic's resistance extraction numbers the split nodes differently from one run to the next. So two
extractions of the same GDS give netlists that differ in node names, and the extracted figures
differ in the fourth digit (for example the extracted gain error at ss 85 C: 0.02185 and 0.0219 dB).
Schematic results repeat exactly for the same seeds, and a test asserts this.

## Hand-over views (`make views`)

`make views` (`kuwen/views/`) regenerates every block's views under `views/` from its own sources
and checks each; nothing there is edited by hand (`views/README.md`).
- **xschem**: `<cell>.sym` from the spec's pins (order, directions; the kit's symbol conventions)
  and `<cell>.sch` drawn from the Hdl21 netlist with the kit's device symbols; xschem netlists it in
  batch and netgen compares it with the Hdl21 netlist.
- **LEF**: Magic `lef write -hide -pinonly` of the GDS, read back by KLayout against the GDS (size,
  each pin's metal and place).
- **Verilog-A** (OpenVAF, ngspice `pre_osdi`): `kuwen_amp_va`, fitted by code to the extracted
  amplifier's records, checked on the cell's own benches (gain, GBW, phase margin, supply current,
  swing, slew, noise, settling within 10 %), and faster on long transients; `kuwen_pga_va` is the
  gain stage for system simulation.
- **CACE**: `cace cace/kuwen_amp.yaml` runs templates for supply current, gain, GBW, phase margin,
  PSRR, noise and slew, and a test compares its figures with our benches (`reports/views.md`).
- Datasheets show the symbol, the pin table with directions and LEF metal, and the LEF size.

## AGC, correlator and co-simulation

`blocks/kuwen_agc`: synthesizable Verilog (one 32 kHz clock, asynchronous reset, no latches, no
initial blocks; `comp_clk` = 16 kHz clocks the comparators), its Verilator testbench, SymbiYosys
proofs (gain code in range, no hunting with a constant input, wake only after 16 bits), Yosys
`read_slang` synthesis checked for latches. `make cosim` builds a `d_cosim` library from the same
RTL with `ngspice vlnggen` and runs the logic against the transistor chain at tt 27 °C: two
`kuwen_pga` into their 20 pF hold capacitors, `kuwen_envdet`, `kuwen_compref` and three `kuwen_comp`,
biased from a `kuwen_ptat` copy; only the OOK input is behavioural. The chain's range and wake
results are in `reports/kuwen_agc_signoff.md` and, with what still fails, in `OPEN.md`.

**Burst contract.** A wake-up frame arrives after silence: the zeros sit at the stage's baseline,
held by `kuwen_envdet`'s REF through the frame, and the ones a step A above it, so OUT - REF = A
(not Vpp/2, which a DC-balanced pattern would give). `kuwen_compref` puts the AGC window at
REF + 0.421 / 0.594 V (0.5 V +-1.5 dB: 2.99 dB, wider than the ladder's 2.92 dB step, so the AGC
cannot hunt) and the slicer at REF + 0.25 V, from taps 17, 24 and 10 of one 24-unit string. With
the 5-bit stage the whole chain at tt 27 °C held 2-200 mVpp within -0.36 ... +0.59 dB of 0.5 Vpp,
settled within 12 bits and woke at every level. With the 0-30 dB stage the AGC at first never left
the top gain at 200 mVpp: the clipping stages held the output's baseline above the slicer, no bit
read 0, and the logic moved down only on a 0. It now also moves down after two over-window bits
with no 0 decided (the mirror of its move up).

**Results** (`make cosim`, output in dB re 0.5 Vpp against the brief's +-2 dB;
`reports/kuwen_agc_signoff.md`, `reports/kuwen_agc_rcx_signoff.md`):

| level | tt 27 °C | ss 85 °C | ff -20 °C | extracted chain, tt 27 °C |
|---|---|---|---|---|
| 2 mVpp | +0.53, wakes | +0.53, **does not wake** | -1.97, wakes | +0.32, wakes |
| 6.3 / 20 / 63 mVpp | +0.48 / +0.49 / +0.58, wake | not run | not run | not run |
| 200 mVpp | -0.01, wakes | **+2.90** | -1.95, wakes | +0.01, wakes |

2 and 6.3 mVpp first ended at -4.47 / -2.02 dB: the stage parks its idle bank plates on `vcmb`, the
buffered VCM, 1.9 mV below OUT (the buffer's offset), and the bench set the input's baseline at
OUT1; every gain change then put the code step times 1.9 mV on the summing node, where the
pseudo-resistor holds it for seconds, and the detector read the 0.49 V baseline step as signal. The
input's baseline is now read from `vcmb` (a front end biased from the stage's idle-plate node); a
front end biased elsewhere adds its bias error times the gain change at every move (`OPEN.md`). At
ss 85 °C and ff -20 °C the window's references move +1.64 / -1.68 dB with temperature
(`kuwen_compref`'s string current is PTAT): at 85 °C, 2 mVpp at the top gain reads only 13 mV
above the lower reference, the level never locks and the receiver does not wake, and 200 mVpp
locks at +2.90 dB. The logic cannot fix it; a near-zero-TC string current can (`OPEN.md`, issue 16).
The 2 dB sweep at tt 27 °C (`make cosim-full`, `reports/kuwen_agc_sweep.md`): every one of the 21
levels lands inside the window (-0.48 ... +1.66 dB), but 31.7 and 39.9 mVpp do not wake and 3.2,
4.0, 39.9 and 100 mVpp take 19-31 bits to settle against the 14-bit bound the testbench proves for
the logic alone: 16 of 21 levels pass (`OPEN.md`).
Noise alone (16.4 uV rms input-referred) and the wrong code never wake; with the level lock the
false-wake estimate from noise is below 1e-300 an hour (the lock needs a 96.6-sigma excursion),
against 7.5e3 an hour for random bits without it. Planted faults through the whole chain: the gain
MSB stuck at 0 fails `out_2mV` and `wake_2mV`, a correlator bit stuck fails the wrong-code row.

A chain deck now takes 170-285 CPU-s (was about ten CPU-minutes): `xtrtol` (ngspice sets trtol to 1
under XSPICE), clock and reset as digital sources, trapezoidal steps with TMAX 10 us, KLU, only the
written vectors saved, the logic's bit decisions read as event nodes, and a 32-bit frame from the
logic's 14-bit settling bound from reset (checked by the testbench at 0.25 dB steps). Chain decks
start from `.nodeset`s of the chain's own operating point without XSPICE, found by source stepping:
at ff -20 °C, gmin stepping with `d_cosim` in the deck landed on `res_xhigh_po`'s non-physical root.
CI runs the five levels at tt 27 °C. `KUWEN_SIM_TIMEOUT` raises the runner's 15-minute deck limit.

**The extracted tile** (`make cosim-tile`, not in CI: three decks of about 23 CPU-minutes): the
kuwen_agc benches on the tile's analog part extracted with R, C and coupling, with the routed logic
through Icarus in `d_cosim` (`chain.py --tile --logic routed`). At tt 27 °C: 2 mVpp +0.32 dB,
wakes; 200 mVpp +0.01 dB, settled in 12 bits, wakes; the wrong code does not wake
(`reports/kuwen_agc_tile_rcx_signoff.md`). The tile's power from VDD over the frame, 44.8 uW,
is a row of `kuwen_tile` against the brief's sub-microwatt (the brief's own block figures add up
to 45 uW); the logic's DVDD is not in it (`OPEN.md`).

**The routed logic.** `make logic-layout` synthesizes the same RTL (CODE_W 6) with Yosys
`read_slang` and routes it with OpenROAD-flow-scripts on the kit's `sky130_fd_sc_hd`
(`blocks/kuwen_agc/pnr/`, `kuwen/logic_macro.py`, `reports/kuwen_agc_macro.md`). The routed
netlist passes the logic's testbench in Icarus with the kit's cell models, and inside `d_cosim`
(through Icarus, `logic_macro.cosim_model()`) it agrees with the RTL's Verilator library at every
sample of a digital bench (5169). Verilator 5.046 cannot run the kit's flop models: two
`sky130_fd_sc_hd__dfrtp_1` in a shift register shoot through.

## Tools expected on the machine

ngspice 45 (with `vlnggen`), Magic, Netgen, KLayout, xschem, Verilator, Yosys, SymbiYosys, OpenVAF,
and the sky130A kit under `$PDK_ROOT`. Python 3.11 for the venv; Python 3.12 (pyenv's) for KLayout-PEX's venv.
Nothing of theirs is copied into this repository.

## Models

Benches load `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice` (about 3x faster to load). Set
`KUWEN_MODELS=ngspice` to run any bench on `libs.tech/ngspice/sky130.lib.spice` instead; the MiM
density is measured on both (`reports/hand_model.md`: 2.000 fF/µm² on both, perimeter term 0.150 vs
0.165 fF/µm). Corner sections are labelled by what they measure (`reports/sizing.md`): the library's
`sf` section makes the nfet fast and the pfet slow, the opposite of its comment.

Known quirks handled in code: device sizes are plain µm numbers (the libraries set `scale=1e-6`);
results are written with `wrdata` ASCII tables, not read from raw files (vlsirtools 7 cannot parse
ngspice 45's raw header); noise and measurement control blocks are written by hand.

## Layout of the repository

| folder | role |
|---|---|
| `blocks/<block>/` | one folder per block: `spec.yaml`, `params.yaml`, `generator.py`, `benches.py`, `layout.py`, `faults.py`, `README.md`, a three-line `Makefile`, `__init__.py` declaring it |
| `blocks/kuwen_amp/hand/`, `design.py`, `sizing.py`, `gmid_report.py` | the amplifier's hand model, parameters and gm/ID sizing |
| `blocks/kuwen_ptat/characterise.py` | `make bias` |
| `kuwen/block.py` | what a block is to the flow (`Block`, `Bench`, `MonteCarlo`) and the registry that finds them |
| `kuwen/signoff.py` | the one sign-off engine: scheduled benches over cases, Monte Carlo, records, report |
| `kuwen/records.py`, `kuwen/report.py` | records against the spec; the sign-off report |
| `kuwen/release.py` | the sign-off table, `OPEN.md`, `make release` |
| `kuwen/faults.py` | planted-fault kinds and the runner |
| `kuwen/bench.py`, `measure.py`, `cases.py`, `ngspice.py`, `hdl.py`, `spec.py`, `pdk.py` | bench conventions, measurements, corners, the ngspice runner, Hdl21 builder and netlister, spec files, the kit |
| `kuwen/layout/` | row placer, MiM arrays, kit resistor and pnp arrays, Magic runner, DRC, LVS, rules, extraction, the layout flow |
| `kuwen/views/` | hand-over views: xschem, LEF, Verilog-A fits, CACE runs |
| `views/` | the committed views (`xschem/`, `lef/`, `veriloga/`) |
| `kuwen/signoff_full.py`, `kuwen/layout/kpex.py` | the full sign-off report; the second extractor |
| `kuwen/gmid/`, `kuwen/mim.py`, `kuwen/gain_plan.py`, `kuwen/milestone.py` | device characterisation, MiM density, the AGC gain plan, the milestone review |
| `make/block.mk` | the shared make library of the blocks' Makefiles |
| `OPEN.md`, `OPEN.hand.md` | the figures not yet met (written), and the brief's requirements not built yet (kept by hand) |
| `reports/`, `docs/`, `cace/` | committed short reports and plots, datasheets, CACE datasheets |
| `tests/` | tests; `tests/cases/` our inputs (the example block), `tests/fixtures/` inputs from elsewhere |

References: `../shared/refs/` (`INDEX.md`), cited by file and line.
