# kuwen_amp

Three-stage single-Miller-capacitor amplifier (SMFFC: the feedforward gmf1 from the mirror diode
of the first stage) driving the brief's 20 pF `cap_mim_m3_1` hold capacitor at 1.8 V. Pins
`VDD VSS INP INN OUT IBIAS`; IBIAS sinks 0.5 uA (in the gain stage: the PTAT's IOUT).

| file | what it is |
|---|---|
| `spec.yaml` | every figure: brief's, ours, unit, reason, the bench that measures it |
| `design.py` | currents, unit devices and mirror ratios (the circuit is described there) |
| `params.yaml` | device sizes, written by `make gmid` from the gm/ID tables (`sizing.py`, `gmid_report.py`) |
| `hand/` | the SMC/SMFFC hand model: node equations, poles and zeros, stability, PSRR (`make hand`) |
| `generator.py` | Hdl21 module (`kuwen_amp`, and `smc_amp` for comparison) |
| `benches.py` | decks `ac`, `swing`, `step`, `thd` and the Monte Carlo, with their measurements |
| `layout.py`, `hold_cap.py` | Magic layouts of the amplifier and of the 20 pF hold capacitor `kuwen_cl20p` |
| `faults.py` | planted faults: Cm at a quarter of its bound, ML at a quarter width, and layout faults |
| `report.py` | the report's own sections: hand model, SMC beside SMFFC, PSRR beside the lecture, plots |

`make -C blocks/kuwen_amp check` (CI cases and 30 Monte Carlo copies), `check-full`, `layout`,
`drc`, `lvs`, `pex`, `postlayout`, `faults`, `datasheet`. Sign-off: `reports/kuwen_amp_signoff.md`,
post-layout: `reports/kuwen_amp_postlayout.md`, datasheet: `docs/kuwen_amp.md`.
