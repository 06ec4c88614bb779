# kuwen_amp

Three-stage single-Miller-capacitor amplifier (SMFFC: the feedforward gmf1 from the mirror diode
of the first stage) driving the brief's 20 pF `cap_mim_m3_1` hold capacitor at 1.8 V. Pins
`VDD VSS INP INN OUT IBIAS CMFULL`; IBIAS sinks 0.5 uA (in the gain stage: the PTAT's IOUT).

Two uses, both in the spec. CMFULL high: all of Cm (a 0.98 pF square and eight of 1.44 pF,
12.5 pF), the op-amp stable in unity gain (rows gbw, phase_margin, slew_rate, PSRR). CMFULL low:
the 0.98 pF square alone, for a loop of feedback factor about 1/36 such as `kuwen_pga`'s, whose
crossover beta GBW then sits near 100 kHz (rows settling_1pct, phase_margin_stage, measured in the
stage's own capacitor network). The hand model of that loop is `hand/loop.py`.

| file | what it is |
|---|---|
| `spec.yaml` | every figure: brief's, ours, unit, reason, the bench that measures it |
| `design.py` | currents, unit devices and mirror ratios (the circuit is described there) |
| `params.yaml` | device sizes, written by `make gmid` from the gm/ID tables (`sizing.py`, `gmid_report.py`) |
| `hand/` | the SMC/SMFFC hand model: node equations, poles and zeros, stability, PSRR; `loop.py`: the loop with the stage's feedback factor, settling from the closed-loop poles (`make hand`) |
| `generator.py` | Hdl21 module (`kuwen_amp`, and `smc_amp` for comparison) |
| `benches.py` | decks `ac`, `swing`, `step`, `thd` and the Monte Carlo, with their measurements |
| `layout.py`, `hold_cap.py` | Magic layouts of the amplifier and of the 20 pF hold capacitor `kuwen_cl20p` |
| `faults.py` | planted faults: the stage's Cm at a quarter of its bound with the stage's beta, ML at a quarter width, and layout faults |
| `report.py` | the report's own sections: hand model, SMC beside SMFFC, PSRR beside the lecture, plots |

`make -C blocks/kuwen_amp check` (CI cases and 30 Monte Carlo copies), `check-full`, `layout`,
`drc`, `lvs`, `pex`, `postlayout`, `faults`, `datasheet`. Sign-off: `reports/kuwen_amp_signoff.md`,
post-layout: `reports/kuwen_amp_postlayout.md`, datasheet: `docs/kuwen_amp.md`.
