# Hand-over views: model and CACE checks

Written by `make views` on 2026-12-16 (kuwen/views/__main__.py).

## Verilog-A model against the extracted amplifier

`views/veriloga/kuwen_amp_va.va` with the cards of `kuwen_amp_va.cards.spice`, fitted to `build/results/rcx_kuwen_amp_ci.json`; the same benches (ac, swing, step, short form) on both. Least phase margin among the extracted cases: ss_85. Pin CMFULL high (the op-amp alone) for the unity-gain rows, low (one Cm square) for the stage loop and the settling at the codes. Fitted figures and the settling must agree within 10 %; the others show how far the model carries beyond its fit.

| case | figure | extracted | model | model - extracted | fitted |
|---|---|---|---|---|---|
| tt_27 | supply_current | 9.126 | 9.126 | -0.0 % | yes |
| tt_27 | open_loop_gain | 97.2 | 97.16 | -0.0 % | yes |
| tt_27 | gbw | 282.3 | 283.9 | +0.5 % | yes |
| tt_27 | phase_margin | 63.87 | 63.26 | -0.9 % | yes |
| tt_27 | slew_up | 0.2129 | 0.2129 | +0.0 % | yes |
| tt_27 | slew_down | 0.2242 | 0.2242 | +0.0 % | yes |
| tt_27 | output_swing_low | 0.1694 | 0.1694 | +0.0 % | yes |
| tt_27 | output_swing_high | 1.634 | 1.634 | -0.0 % | yes |
| tt_27 | input_noise_10k | 70.03 | 70.03 | -0.0 % | yes |
| tt_27 | input_noise_band | 8.568 | 8.572 | +0.0 % | yes |
| tt_27 | stage_loop_crossover | 95.15 | 94.46 | -0.7 % | yes |
| tt_27 | phase_margin_stage | 62.64 | 63.17 | +0.9 % | yes |
| tt_27 | loop_gain_pm | 64.16 | 63.26 | -1.4 % | no |
| tt_27 | settling_1pct | 7.3 | 7.32 | +0.3 % | no, held |
| ss_85 | supply_current | 9.129 | 9.129 | -0.0 % | yes |
| ss_85 | open_loop_gain | 97.42 | 97.38 | -0.0 % | yes |
| ss_85 | gbw | 262.7 | 264.3 | +0.6 % | yes |
| ss_85 | phase_margin | 62.82 | 62.22 | -1.0 % | yes |
| ss_85 | slew_up | 0.2114 | 0.2115 | +0.0 % | yes |
| ss_85 | slew_down | 0.225 | 0.225 | +0.0 % | yes |
| ss_85 | output_swing_low | 0.1906 | 0.1906 | +0.0 % | yes |
| ss_85 | output_swing_high | 1.618 | 1.618 | -0.0 % | yes |
| ss_85 | input_noise_10k | 77.36 | 77.35 | -0.0 % | yes |
| ss_85 | input_noise_band | 9.142 | 9.146 | +0.0 % | yes |
| ss_85 | stage_loop_crossover | 87.99 | 87.31 | -0.8 % | yes |
| ss_85 | phase_margin_stage | 61.56 | 62.03 | +0.8 % | yes |
| ss_85 | loop_gain_pm | 63.15 | 62.22 | -1.5 % | no |
| ss_85 | settling_1pct | 7.96 | 8 | +0.5 % | no, held |
| ff_-20 | supply_current | 9.104 | 9.104 | -0.0 % | yes |
| ff_-20 | open_loop_gain | 96.95 | 96.92 | -0.0 % | yes |
| ff_-20 | gbw | 306.2 | 307.8 | +0.5 % | yes |
| ff_-20 | phase_margin | 64.09 | 63.49 | -0.9 % | yes |
| ff_-20 | slew_up | 0.2135 | 0.2135 | +0.0 % | yes |
| ff_-20 | slew_down | 0.2234 | 0.2234 | +0.0 % | yes |
| ff_-20 | output_swing_low | 0.1483 | 0.1483 | +0.0 % | yes |
| ff_-20 | output_swing_high | 1.651 | 1.651 | -0.0 % | yes |
| ff_-20 | input_noise_10k | 63.1 | 63.09 | -0.0 % | yes |
| ff_-20 | input_noise_band | 7.993 | 7.997 | +0.0 % | yes |
| ff_-20 | stage_loop_crossover | 103.4 | 102.6 | -0.8 % | yes |
| ff_-20 | phase_margin_stage | 63 | 63.52 | +0.8 % | yes |
| ff_-20 | loop_gain_pm | 64.34 | 63.49 | -1.3 % | no |
| ff_-20 | settling_1pct | 6.7 | 6.72 | +0.3 % | no, held |
| ss-rhch_-20 | supply_current | 8.918 | 8.918 | -0.0 % | yes |
| ss-rhch_-20 | open_loop_gain | 96.84 | 96.81 | -0.0 % | yes |
| ss-rhch_-20 | gbw | 277.4 | 278.4 | +0.4 % | yes |
| ss-rhch_-20 | phase_margin | 64.82 | 64.15 | -1.0 % | yes |
| ss-rhch_-20 | slew_up | 0.183 | 0.1829 | -0.0 % | yes |
| ss-rhch_-20 | slew_down | 0.1987 | 0.1986 | -0.0 % | yes |
| ss-rhch_-20 | output_swing_low | 0.148 | 0.148 | +0.0 % | yes |
| ss-rhch_-20 | output_swing_high | 1.65 | 1.65 | -0.0 % | yes |
| ss-rhch_-20 | input_noise_10k | 61.44 | 61.44 | -0.0 % | yes |
| ss-rhch_-20 | input_noise_band | 7.772 | 7.775 | +0.0 % | yes |
| ss-rhch_-20 | stage_loop_crossover | 95.21 | 94.15 | -1.1 % | yes |
| ss-rhch_-20 | phase_margin_stage | 63.67 | 64.35 | +1.1 % | yes |
| ss-rhch_-20 | loop_gain_pm | 65.21 | 64.15 | -1.6 % | no |
| ss-rhch_-20 | settling_1pct | 7.28 | 7.26 | -0.3 % | no, held |

Long transients, one run of both decks each (wall time of each deck):

| bench | case | extracted (s) | model (s) | speed-up | bench figure: extracted / model |
|---|---|---|---|---|---|
| thd | tt_27 | 23.4 | 3.7 | 6.4x | thd -95.48 / -173.8 |
| step | tt_27 | 66.8 | 3.6 | 18.6x | settling_1pct 7.3 / 7.32 |

The model's distortion is not fitted (its THD is far below the cell's); each deck's time includes loading the kit's model library for the bench's MiM load.

## Verilog-A model of the gain stage

`views/veriloga/kuwen_pga_va.va` with the cards of `kuwen_pga_va.cards.spice`, fitted to `build/results/rcx_ci_kuwen_pga_tt.json` (the swing ends: the extracted amplifier's); the gain stage's own ac bench on the model beside the records.

| case | figure | records | model | difference |
|---|---|---|---|---|
| tt_27 | gain_error | 0.2855 | 0.2553 | -0.030 |
| tt_27 | hp_corner | 0.1913 | 0.192 | +0.4 % |
| tt_27 | lp_corner | 113.1 | 112.8 | -0.3 % |
| tt_27 | output_dc | 0.9003 | 0.9003 | +0.000 |
| tt_27 | supply_current | 11.95 | 11.95 | -0.0 % |
| tt_27 | gain code 1 (dB) | -5.735 | -5.765 | -0.030 |
| tt_27 | gain code 2 (dB) | 0.002823 | 0.05544 | +0.053 |
| tt_27 | gain code 4 (dB) | 5.94 | 5.974 | +0.035 |
| tt_27 | gain code 8 (dB) | 12 | 11.94 | -0.058 |
| tt_27 | gain code 16 (dB) | 17.93 | 17.94 | +0.008 |
| tt_27 | gain code 32 (dB) | 23.93 | 23.95 | +0.016 |
| tt_27 | gain code 63 (dB) | 29.85 | 29.82 | -0.027 |

## kuwen_amp: CACE beside Kuwen's bench (tt 27 C)

| netlist | figure | CACE | Kuwen | difference | allowed | agree |
|---|---|---|---|---|---|---|
| schematic | supply_current | 9.126 | 9.12578 | +0.002 % | 0.20 % | yes |
| schematic | open_loop_gain | 97.206 | 97.2057 | +0.0003 | 0.002 | yes |
| schematic | gbw | 283.913 | 282.043 | +0.663 % | 0.76 % | yes |
| schematic | phase_margin | 64.697 | 64.6969 | +0.0001 | 0.002 | yes |
| schematic | psrr_plus_1k | 90.189 | 90.189 | +0.0000 | 0.002 | yes |
| schematic | psrr_minus_1k | 49.5586 | 49.5586 | -0.0000 | 0.002 | yes |
| schematic | input_noise_10k | 69.909 | 69.909 | +0.000 % | 0.20 % | yes |
| schematic | slew_up | 0.216 | 0.215937 | +0.029 % | 1.80 % | yes |
| schematic | slew_down | 0.224 | 0.224324 | -0.144 % | 1.87 % | yes |
| rcx | supply_current | 9.126 | 9.12617 | -0.002 % | 0.20 % | yes |
| rcx | open_loop_gain | 97.196 | 97.1962 | -0.0002 | 0.002 | yes |
| rcx | gbw | 284.19 | 282.319 | +0.663 % | 0.76 % | yes |
| rcx | phase_margin | 63.868 | 63.8674 | +0.0006 | 0.002 | yes |
| rcx | psrr_plus_1k | 90.12 | 90.1204 | -0.0004 | 0.002 | yes |
| rcx | psrr_minus_1k | 49.5489 | 49.5489 | -0.0000 | 0.002 | yes |
| rcx | input_noise_10k | 70.033 | 70.0331 | -0.000 % | 0.20 % | yes |
| rcx | slew_up | 0.213 | 0.212868 | +0.062 % | 1.77 % | yes |
| rcx | slew_down | 0.224 | 0.224227 | -0.101 % | 1.87 % | yes |

| netlist | CACE wall (s) | Kuwen wall (s) | CACE / Kuwen |
|---|---|---|---|
| schematic | 15.3 | 6.8 | 2.26 |
| rcx | 53.8 | 63.7 | 0.84 |
