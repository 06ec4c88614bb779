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
| `make test` | pytest: hand model against slides and an independent numeric solve, sweeps, corner labels, sizing against spec, spec-file and bad-input checks | - |
| `make clean` | removes `build/` | - |

Later issues add `netlist`, `sim`, `corners`, `mc`, `check`, `layout`, `drc`, `lvs`, `pex`, `postlayout`.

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
