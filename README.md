# Kuwen: baseband gain stage and AGC for a sub-microwatt OOK wake-up receiver (SKY130, 1.8 V)

On a fresh machine:

```
make          # sets up .venv, checks the tools, runs the flow on the default design
make test     # runs the tests (what .ci/run calls)
```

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
| `make faults` | planted faults applied to a copy in `build/faults/`; each must fail its row | table on stdout |
| `make test` | pytest: hand model, sweeps, sizing, spec checks, netlist, CI benches, Monte Carlo, checker exit codes, planted faults, reproducibility, bad input | - |
| `make clean` | removes `build/` | - |

Later issues add `layout`, `drc`, `lvs`, `pex`, `postlayout`.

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
`kuwen_ptat` (delta-VBE/R core with start-up and two PMOS copies, IOUT and IVCM). PSRR+ at 1 kHz
still fails at tt 27 C and ff -20 C (46-50 dB against 50): see `reports/kuwen_pga_signoff.md`. Sizes in `params/kuwen_pga.yaml`. `make bias` characterises the PTAT
bias over temperature, corners and both model libraries and checks its start-up
(`reports/kuwen_ptat.md`). `make pga` runs the gain-stage benches at the CI cases plus a 30-copy
Monte Carlo per code (1, 16, 31) against `spec/kuwen_pga.yaml`, and writes
`build/spec/kuwen_pga.json` and `reports/kuwen_pga_signoff.md`; `make pga-full` does every corner
and temperature, all 31 codes and 100 copies per code.

## Layout (issue 5, begun)

Python writes Magic Tcl, one generator per cell under `kuwen/layout/`; devices come from the kit's
generators (`magic::gencell sky130::...`). Laid out so far: `kuwen_cl20p`, the 20 pF hold capacitor
(16 `cap_mim_m3_1` squares, side from `kuwen/benches.py`, pins TOP and BOT;
`reports/kuwen_cl20p_layout.png`). `make layout` writes `build/layout/<cell>.gds`; `make drc` reads
that GDS back and runs Magic `drc(full)` and the kit's `sky130A_mr.drc` with feol and beol
(`build/drc/`); `make lvs` extracts the GDS in Magic and compares it in netgen with the kit's setup,
passing only on "Circuits match uniquely." without property errors (`build/lvs/`);
`make layout-faults` plants a MiM spacing cut, an open and a short on copies in `build/faults/`,
and each must be caught. `kuwen_amp` and `kuwen_pga` are not laid out yet; extraction (`make pex`)
and post-layout benches do not exist yet.

## CI time

`.ci/run` on a clean clone, limited to two cores (`taskset -c 0,1 bash .ci/run`), on 2026-12-16:
`make test` took 377 s, creating the venv included (48 pass and one strict xfail: the PGA PSRR+ row). ngspice jobs run one thread each
(`.spiceinit`: `set num_threads=1`); without it ngspice spreads OpenMP threads over every core of
the machine whatever the affinity, and the same run was several times slower.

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
