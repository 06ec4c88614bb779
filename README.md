# Kuwen: baseband gain stage and AGC for a sub-microwatt OOK wake-up receiver (SKY130, 1.8 V)

On a fresh machine:

```
make          # sets up .venv, checks the tools, runs the flow on the default design
make test     # runs the tests (what .ci/run calls)
```

`make` runs the flow as numbered stages (`== stage 5/14: make layout ==`, each stage's time, and
within the benches `[... benches] 7/12 simulations done`): tools, gm/ID sweeps, hand model,
milestone review, layout, the amplifier's CI benches and Monte Carlo 30, the gain stage's, DRC, LVS,
layout rules, R+C extraction, both post-layout runs, datasheets. A failing stage is named and the
flow goes on. It ends with `make signoff` (`kuwen/release.py`): every spec row of both blocks with
its worst value and corner for the schematic and the extracted netlist, beside our limit and the
brief's figure, then DRC, LVS, round trip and rules per cell. It exits non-zero if any row, check
or stage fails, or if a view is missing.

## Targets (the flow, in order)

| target | what it does | writes |
|---|---|---|
| `make setup` | creates `.venv` with `requirements.txt` (hdl21, sky130-hdl21, numpy, scipy, sympy, matplotlib, PyYAML, pytest) | `.venv/` |
| `make tools` | checks ngspice, magic, netgen, klayout on PATH and `$PDK_ROOT/sky130A`; stops with a clear message if one is missing | - |
| `make gmid` | ngspice gm/ID sweeps of nfet_01v8, nfet_01v8_lvt, pfet_01v8, pfet_01v8_lvt (L = 0.35-4 µm, five corner sections, tt at -20/27/85 °C); lookup tables; sizing of SMC and SMFFC with predicted figures against the spec | `reports/sizing.md`, `reports/gmid/*.csv,png` |
| `make hand` | sympy derivation of SMC/SMFFC from the node equations, slides' poles/zeros, stability conditions, 49.4°/76° margins, full-vs-approximate check, MiM density by simulation on both model libraries, NMC-vs-SMC capacitor area, two-stage PSRR | `reports/hand_model.md`, `reports/hand_*.png` |
| `make milestone` | review of the brief's table with the hand model; AGC gain plan; SMC/SMFFC choice | `reports/milestone1.md` |
| `make netlist` | Hdl21 netlists from `params/kuwen_amp.yaml`: `build/netlist/kuwen_amp.spice` (SMFFC, the signed-off cell, pins `VDD VSS INP INN OUT IBIAS`) and `smc_amp.spice` | `build/netlist/` |
| `make sim` | every bench, short form, tt 27 °C | `build/results/` |
| `make corners` | every bench, full form: tt/ss/ff/sf/fs at -20/27/85 °C, and 1.71/1.89 V at tt | `build/results/schematic_kuwen_amp_full.json` |
| `make mc` | 300 mismatch Monte Carlo samples (seeds 1001-1030), offset and phase margin | `build/results/..._mc300.json` |
| `make check` | CI set (tt 27 °C, ss 85 °C, ff -20 °C, short benches), 30 Monte Carlo samples (seeds 1-3), SMC at tt for comparison; holds every row against `spec/kuwen_amp.yaml`, exits non-zero on a failing row | `build/spec/kuwen_amp.json`, `reports/kuwen_amp_signoff.md` |
| `make check-full` | `corners` + `mc`, then the same check; the committed sign-off report comes from this | same |
| `make faults` | all 15 planted faults (amplifier, gain stage, layouts) applied to a copy in `build/faults/`; exit 1 if one is missed | table on stdout |
| `make signoff` | the sign-off table from the results on disk (`make` ends with it); exit 1 on any failure or missing view | table on stdout |
| `make test` | pytest: hand model, sweeps, sizing, spec checks, netlist, CI benches, Monte Carlo, checker exit codes, planted faults, reproducibility, bad input | - |
| `make clean` | removes `build/` | - |

`make layout`, `drc`, `lvs`, `rules`, `pex`, `postlayout`, `datasheet`, `cace`: below.

## Benches

All decks come from `kuwen/benches.py`; each DUT copy has its own supplies, its own ideal IBIAS source
from VDD, and a 20 pF load of 16 `cap_mim_m3_1` squares with the bottom-plate capacitance to
substrate added from the kit's `cm3f`/`cm3fsw` coefficients. Per case four decks run in parallel:
`ac` (supply current, open loop with an R-C DC servo, loop gain by voltage injection, PSRR+/-, CMRR,
`.noise`), `swing` (open-loop DC gain at output levels set through the servo), `step` (slew up/down
in unity gain, 1 % settling of capacitive closed loops at gain codes) and `thd` (coherent 4-cycle FFT
at 0.8 Vpp, 1 kHz, top gain code). Monte Carlo puts ten copies in one deck, each drawing its own
mismatch from the kit's `tt_mm` section with a fixed `.option seed`.

## Gain stage

`kuwen/gen/pga.py` generates `kuwen_pga` (pins VDD VSS VIN OUT G0..G4): the amplifier in capacitive
feedback, Cf = 2 Cu and a 5-bit binary input bank (gain n/2), pseudo-resistor DC feedback, a VCM of
PTAT current through `res_xhigh_po` over a `pnp_05v5` diode (0.95-0.87 V over -20..85 C), and
`kuwen_ptat` (delta-VBE/R core with start-up and two PMOS copies, IOUT and IVCM). Every row of
`spec/kuwen_pga.yaml` passes at the CI cases and in the Monte Carlo (`reports/kuwen_pga_signoff.md`),
and at every corner and temperature with the short benches (below). PSRR+ at 1 kHz is 82.1-84.4 dB
at the CI cases against 50. It rests on two things: the PTAT core's two devices whose drains follow
VDD are sized to stay in saturation, and INP's VCM filter capacitance equals INN's Cin + Cf. Sizes in `params/kuwen_pga.yaml`. `make bias` characterises the
PTAT bias over temperature, corners and both model libraries and checks its start-up
(`reports/kuwen_ptat.md`). `make pga` runs the gain-stage benches at the CI cases plus a 30-copy
Monte Carlo per code (1, 16, 31) against `spec/kuwen_pga.yaml`, and writes
`build/spec/kuwen_pga.json` and `reports/kuwen_pga_signoff.md`; `make pga-full` does every corner
and temperature, all 31 codes and 100 copies per code (not completed this session: its full-form
step decks take about 10 minutes each).

At every corner and temperature with the short benches (`python -m kuwen.pga_signoff --cases full
--form short --mc 100 --seed 1001 --view schematic_fullcorners`, 2026-12-16): all 182 records
pass at the 15 cases (tt/ss/ff/sf/fs at -20/27/85 C) and in the Monte Carlo with 100 copies per code.
Worst cases:

- PSRR+: 68.5 dB at sf -20 C.
- Supply current: 14.63 uA at ff 85 C (limit 15).
- THD: -81.7 dB at fs -20 C.
- Settling: 55.8 us (our limit 100, brief 10).
- Monte Carlo: offset sigma 1.0 mV, gain error 0.053 dB.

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

  The code is in `kuwen/benches.py` `header` and `kuwen/pga_benches.py` `stage`. The PTAT's
  start-up from a supply ramp is still checked without any guess (`make bias`), and a test holds
  tt -20 C.
- **PSRR+ at cold corners: a circuit change.** The input pair's gate capacitance couples its tail,
  which follows VDD, onto both inputs. INN sees Cin + Cf = 33 units at every code, but the
  filtered VCM on INP had 20. With unequal impedances the ripple is differential. The filter is now
  33 units (`params/kuwen_pga.yaml` `vcm.filter_units`), so the ripple is common-mode and
  cancels. PSRR+ at code 31 went from 41.7 to 68.5 dB at sf -20 C and from 52.7 to 82.9 dB at tt 27 C.
- **THD by a least-squares sine fit** (fundamental, four harmonics, offset and a straight line)
  over the coherent window, for the amplifier and the gain stage (`benches.measure_thd`). Without
  drift it equals the FFT's bins. A slow baseline ramp no longer leaks into the harmonic bins. The
  ramp first seen (-52 dB at ff -20 C) was the solver leak above, which is now removed at its
  source. A test on a synthetic window with known harmonics and a ramp checks the fit.

Known measurement limit: the `hp_corner` row reads 0.198 Hz at every corner up to 27 C. That figure
is set by the solver's gmin (1e-12 S on every junction against Cf = 200 fF), not by the
pseudo-resistors. With gmin 1e-14 the code-1 corner at tt 27 C falls to about 5 mHz. The row's
limit (2 Hz) is met either way; the benches do not yet lower gmin.

## Layout, verification and post-layout

Python writes Magic Tcl, one generator per cell under `kuwen/layout/`; every device comes from the
kit's generators (`magic::gencell sky130::...`), sizes from the same Hdl21 module or parameter file as
the schematic. Generated `.mag`/GDS stay in `build/layout/<cell>/`.

| cell | generator | what it is | DRC (Magic / KLayout) | LVS | rules |
|---|---|---|---|---|---|
| `kuwen_amp` | `amp_layout.py` over `rows.py` | the whole amplifier, Cm as a 3 x 3 MiM array; 0.0298 mm² | 0 / 0 | match, sizes | pair common-centroid, dummies on four sides, guard ring closed |
| `kuwen_pga_bank` | `cap_bank.py` | the gain stage's 31-unit input bank and 2-unit Cf, 3 x 11 common-centroid core, dummy ring | 0 / 0 | match, sizes | bank groups' centroids coincide |
| `kuwen_cl20p` | `cl_hold.py` | the 20 pF hold capacitor | 0 / 0 | match, sizes | - |
| `kuwen_pga` | `pga_layout.py` over `rows.py` | the whole gain stage. Its own MOS (switches, inverters, pseudo-resistors) sit in rows. The cells below are placed in one line and joined to the trunks on metal3 bars from their read-back pins; 0.187 mm² | 0 / 0 | match, sizes; `kuwen_amp` and `kuwen_ptat` matched as cells, the rest flat; pnp counts and both resistor lengths checked | - |
| `kuwen_vcmref` | `vcm_layout.py` | VCM string: res_xhigh_po (58 um) over a 2 x 2 pnp_05v5 array | 0 / 0 | match, sizes, round trip | - |
| `kuwen_ptat` | `ptat_layout.py` over `rows.py` | the gain stage's PTAT bias: MOS rows, 3 x 3 pnp_05v5 array (Q1 in the centre, Q2's eight units around it), res_xhigh_po with its tap ring; 0.0117 mm² | 0 / 0 | match, sizes; pnp count per emitter and resistor length checked on the extraction | - |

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
- `make pex` writes `build/pex/kuwen_amp.rcx.spice` and `build/pex/kuwen_pga_bank.rcx.spice` (same
  subcircuit names and pins as the schematics): flattened Magic extraction with `extract do resistance`,
  `extresist`, `ext2spice extresist on`, cthresh and rthresh 0. Four written choices, in
  `kuwen/layout/pex.py`: VDD/VSS are not resistively extracted (ideal bench sources; 25 000 tap-ring
  resistors took one bench to 10 GB); coupling capacitance is off, because Magic 8.3.629 extracts each
  transistor's poly over diffusion as a gate-drain coupling capacitor (988 fF on one pair unit; it
  halved the GBW), so wire capacitance goes to substrate; the substrate capacitance that `extresist`
  drops on resistive nets is put back, lumped; and resistors under 1 ohm are merged afterwards (down to
  8 milliohm, 16 decades from the gain stage's pseudo-resistors: the solver put the pseudo-resistor-fed
  input at 0.58 V instead of 0.92 V, and the amplifier's THD read -87.6 dB instead of -94.7 dB).
- `make postlayout` runs the amplifier's benches at the CI cases and its 30-sample Monte Carlo on the
  extracted netlist (`view: rcx` records in `build/spec/kuwen_amp.json`) and writes
  `reports/kuwen_amp_postlayout.md`, schematic and extracted side by side: every row passes
  (GBW 272.3 kHz, PM 63.1 deg, THD -94.7 dB at tt 27 C; offset sigma 1.07 mV). Benches use the KLU
  solver (2.7x faster on extracted netlists; not for `.noise`, which ngspice 45 lacks under KLU),
  and extracted decks run no more at once than free memory allows (2.5 GB each).
- `make postlayout-pga` runs the gain stage's benches and a 30-copy Monte Carlo on the whole
  `kuwen_pga` extracted flat with R and C (view `rcx`, `reports/kuwen_pga_postlayout.md`). Nothing
  in this view is schematic: amplifier, bank, PTAT, VCM string, switches and pseudo-resistors are
  all extracted. All 38 records pass (2026-12-16), the 36 at the CI cases and the two Monte Carlo
  rows:
  - PSRR+: 81.5-83.3 dB.
  - THD: -90.4 to -93.1 dB.
  - Settling: 48.7-55.6 us.
  - Monte Carlo: offset sigma 0.87 mV, gain error 0.046 dB. The extracted nets keep their layout labels, so the benches find the nodes
  they set first guesses on (`pga_benches.names_of`). The earlier view `rcx_amp_bank`, with only the
  amplifier and bank extracted, stays for the bank's planted fault (`kuwen/pga_partial.py`).
- `make layout-faults` / `make faults`: see below. `make datasheet` writes `docs/kuwen_amp.md` and
  `docs/kuwen_pga.md` (min/typ/max over corners and Monte Carlo, schematic and extracted columns,
  brief's figure); `make cace` writes `cace/<cell>.yaml` in the CACE 5.2 datasheet format, which a
  test loads with the `cace` package (2.13.0).

The kit has no parameterised pnp: `sky130_fd_pr__pnp_05v5_W0p68L0p68` is the kit's generator, and
it places the kit's drawn device. The resistor comes from `sky130_fd_pr__res_xhigh_po_0p35`, the only
width that generator offers, and Magic extracts it under that name. In the combined model library
that device is the generic `res_xhigh_po` at w = 0.35 um, which the benches simulate. The LVS
netlist therefore names it as drawn (`ptat_layout.schematic_netlist`). netgen compares both kit
devices only as black boxes, by pins. So `make lvs` also reads the extraction for them and checks
the number of pnp units on each emitter net and the resistor's length against the schematic
(`ptat_layout.check_round_trip`). Two planted faults hold this: the resistor drawn 2 um longer,
and Q1's emitter shorted to Q2's.

The VCM decoupling (10 units) and the INP filter (33 units) are MiM arrays from the same
generator as the hold capacitor (`cl_hold.py`, any side and array). `make rules` also measures the
pnp array: Q1's unit and Q2's eight share one centroid (0.000 um apart; rule `pnp_cc`, and a test
swaps Q1 into a corner to see it fail). Not done yet: the Monte Carlo of the extracted stage in CI
(it runs in `make postlayout-pga`), and a compact floor plan (the stage's 0.187 mm² is mostly
routing channels).

## Planted faults

`make faults` applies each to a copy in `build/faults/` and prints fault, check, caught:
Cm at a quarter of the stability bound (PM row), output device ML at a quarter width (PM or GBW),
the 16x bank group cut in the gain-stage netlist (gain-step row), hold cap and bank MiM spacing cuts
(DRC), the guard ring removed (layout rules), M5A drawn 0.1 um longer (LVS property error), INP and
INN shorted and the IBIAS trunk opened (LVS), the 16x bank group's vias removed in layout (LVS, and
the gain-step row of the stage with that extracted bank), the hold cap's open and short (LVS), the
PTAT's resistor drawn 2 um longer (round trip) and Q1's emitter shorted to Q2's (LVS): 15 faults.
It exits 1 if one is missed. `make test` runs `make faults` itself and asserts the table: 15 of 15.

## CI time

`taskset -c 0,1 .ci/run` on a clean clone of commit "CI: amplifier post-layout at tt 27 C…",
2026-12-16: **2450 s on two cores** (venv creation included), 67 passed, inside the 60 minutes.
The machine's other six cores were idle except for one eight-minute test run at the start. The
run ends with its stage times (time per test file):

| stage | time |
|---|---|
| extraction and post-layout benches, and `make faults` | 1242 s |
| - amplifier extracted: every bench at tt 27 C, 10 Monte Carlo copies | 485 s |
| - whole gain stage extracted: every bench at tt 27 C | 444 s |
| - `make faults` (15 faults) | 312 s |
| gain-stage benches and Monte Carlo (CI cases, 30 copies per code) | 489 s |
| layout, DRC, LVS, rules | 191 s |
| PTAT bias | 145 s |
| amplifier benches and Monte Carlo 30 (tt, ss 85 C, ff -20 C) | 140 s |
| gm/ID sweeps | 115 s |

To fit two cores, CI's post-layout checks are at tt 27 C, and the amplifier's extracted Monte
Carlo has ten copies. `make postlayout` and `make postlayout-pga` run the three CI cases and 30
copies; `make` runs both. ngspice jobs run one thread each (`.spiceinit`: `set num_threads=1`).
Without that, ngspice spreads OpenMP threads over every core of the machine, whatever the affinity,
and the same run was several times slower.

`make` on a clean clone, on six cores (`taskset -c 2-7 make`), 2026-12-16: 2510 s, all 14 stages
pass, and the sign-off table ends with PASS. The slowest stages are `postlayout-pga` (1091 s) and
`postlayout` (545 s).

Magic's resistance extraction numbers the split nodes differently from one run to the next. So two
extractions of the same GDS give netlists that differ in node names, and the extracted figures
differ in the fourth digit (for example the extracted gain error at ss 85 C: 0.02185 and 0.0219 dB).
Schematic results repeat exactly for the same seeds, and a test asserts this.

## Tools expected on the machine

ngspice 45, Magic, Netgen, KLayout, and the sky130A kit under `$PDK_ROOT`. Python 3.11 for the venv.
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
| `kuwen/hand/` | hand model: `smc.py` (SMC/SMFFC), `psrr.py` (lecture's two-stage PSRR), `mim.py` (MiM density), `report.py` |
| `kuwen/gmid/` | gm/ID sweeps (`sweep.py`), lookup (`lut.py`), `report.py` |
| `kuwen/design.py` | the amplifier's parameters: one source for sizing, schematic and layout |
| `kuwen/sizing.py` | widths from gm/ID, predicted figures |
| `kuwen/gain_plan.py`, `kuwen/milestone.py` | AGC gain plan and the milestone-one review |
| `spec/` | one YAML per block: brief's figure, our limit, unit, reason, bench |
| `reports/` | committed short reports and plots |
| `tests/` | tests; `tests/cases/` our inputs, `tests/fixtures/` inputs from elsewhere |

References: `../shared/refs/` (`INDEX.md`), cited by file and line.
