# Hand-over views: model and CACE checks

Written by `make views` on 2026-12-16 (kuwen/views/__main__.py).

## Verilog-A model against the extracted amplifier

`views/veriloga/kuwen_amp_va.va` with the cards of `kuwen_amp_va.cards.spice`, fitted to `build/results/rcx_kuwen_amp_ci.json`; the same benches (ac, swing, step, short form) on both. Least phase margin among the extracted cases: ss_85. Fitted figures must agree within 10 %; the others show how far the model carries beyond its fit.

| case | figure | extracted | model | model - extracted | fitted |
|---|---|---|---|---|---|
| tt_27 | supply_current | 9.126 | 9.126 | +0.0 % | yes |
| tt_27 | open_loop_gain | 97.2 | 97.2 | +0.0 % | yes |
| tt_27 | gbw | 272.3 | 272.4 | +0.0 % | yes |
| tt_27 | phase_margin | 63.05 | 63.03 | -0.0 % | yes |
| tt_27 | slew_up | 0.2073 | 0.2073 | -0.0 % | yes |
| tt_27 | slew_down | 0.2168 | 0.2168 | -0.0 % | yes |
| tt_27 | output_swing_low | 0.1694 | 0.1695 | +0.1 % | yes |
| tt_27 | output_swing_high | 1.634 | 1.634 | -0.0 % | yes |
| tt_27 | input_noise_10k | 70.13 | 70.12 | -0.0 % | yes |
| tt_27 | input_noise_band | 8.571 | 8.579 | +0.1 % | yes |
| tt_27 | settling_1pct | 45.62 | 45.62 | +0.0 % | yes |
| tt_27 | loop_gain_pm | 63.31 | 63.29 | -0.0 % | no |
| ss_85 | supply_current | 9.129 | 9.129 | +0.0 % | yes |
| ss_85 | open_loop_gain | 97.42 | 97.42 | +0.0 % | yes |
| ss_85 | gbw | 253.4 | 253.4 | +0.0 % | yes |
| ss_85 | phase_margin | 61.81 | 61.81 | -0.0 % | yes |
| ss_85 | slew_up | 0.2063 | 0.2063 | -0.0 % | yes |
| ss_85 | slew_down | 0.2175 | 0.2175 | -0.0 % | yes |
| ss_85 | output_swing_low | 0.1906 | 0.1909 | +0.2 % | yes |
| ss_85 | output_swing_high | 1.618 | 1.617 | -0.0 % | yes |
| ss_85 | input_noise_10k | 77.47 | 77.46 | -0.0 % | yes |
| ss_85 | input_noise_band | 9.146 | 9.153 | +0.1 % | yes |
| ss_85 | settling_1pct | 48.78 | 48.78 | +0.0 % | yes |
| ss_85 | loop_gain_pm | 62.11 | 62.09 | -0.0 % | no |
| ff_-20 | supply_current | 9.104 | 9.104 | +0.0 % | yes |
| ff_-20 | open_loop_gain | 96.95 | 96.95 | -0.0 % | yes |
| ff_-20 | gbw | 295.4 | 295.5 | +0.0 % | yes |
| ff_-20 | phase_margin | 63.43 | 63.41 | -0.0 % | yes |
| ff_-20 | slew_up | 0.2077 | 0.2077 | -0.0 % | yes |
| ff_-20 | slew_down | 0.216 | 0.216 | -0.0 % | yes |
| ff_-20 | output_swing_low | 0.1483 | 0.1483 | -0.0 % | yes |
| ff_-20 | output_swing_high | 1.651 | 1.651 | +0.0 % | yes |
| ff_-20 | input_noise_10k | 63.18 | 63.17 | -0.0 % | yes |
| ff_-20 | input_noise_band | 7.996 | 8.004 | +0.1 % | yes |
| ff_-20 | settling_1pct | 42.08 | 42.08 | +0.0 % | yes |
| ff_-20 | loop_gain_pm | 63.66 | 63.65 | -0.0 % | no |

Long transients, one run of both decks each (wall time of each deck):

| bench | case | extracted (s) | model (s) | speed-up | bench figure: extracted / model |
|---|---|---|---|---|---|
| thd | tt_27 | 28.9 | 10.1 | 2.9x | thd -94.67 / -122.9 |
| step | tt_27 | 153.6 | 10.9 | 14.1x | settling_1pct 45.62 / 45.62 |

The model's distortion is not fitted (its THD is far below the cell's); each deck's time includes loading the kit's model library for the bench's MiM load.

## Verilog-A model of the gain stage

`views/veriloga/kuwen_pga_va.va` with the cards of `kuwen_pga_va.cards.spice`, fitted to `build/results/rcx_kuwen_pga_ci.json` (the swing ends: the extracted amplifier's); the gain stage's own ac bench on the model beside the records.

| case | figure | records | model | difference |
|---|---|---|---|---|
| tt_27 | gain_error | 0.02509 | 0.04308 | +0.018 |
| tt_27 | hp_corner | 0.1973 | 0.1978 | +0.3 % |
| tt_27 | lp_corner | 14.12 | 14.16 | +0.3 % |
| tt_27 | output_dc | 0.9202 | 0.9202 | +0.000 |
| tt_27 | supply_current | 11.73 | 11.73 | -0.0 % |
| tt_27 | gain code 1 (dB) | -6.046 | -6.042 | +0.004 |
| tt_27 | gain code 2 (dB) | -0.02482 | -0.02168 | +0.003 |
| tt_27 | gain code 4 (dB) | 5.996 | 5.999 | +0.002 |
| tt_27 | gain code 8 (dB) | 12.02 | 12.02 | +0.000 |
| tt_27 | gain code 16 (dB) | 18.04 | 18.03 | -0.006 |
| tt_27 | gain code 31 (dB) | 23.79 | 23.76 | -0.022 |
| ss_85 | gain_error | 0.0219 | 0.03727 | +0.015 |
| ss_85 | hp_corner | 1.445 | 1.45 | +0.4 % |
| ss_85 | lp_corner | 15.2 | 15.21 | +0.0 % |
| ss_85 | output_dc | 0.8633 | 0.8633 | +0.000 |
| ss_85 | supply_current | 14.11 | 14.11 | +0.0 % |
| ss_85 | gain code 1 (dB) | -6.042 | -6.039 | +0.003 |
| ss_85 | gain code 2 (dB) | -0.02161 | -0.01879 | +0.003 |
| ss_85 | gain code 4 (dB) | 5.999 | 6.001 | +0.002 |
| ss_85 | gain code 8 (dB) | 12.02 | 12.02 | +0.000 |
| ss_85 | gain code 16 (dB) | 18.04 | 18.04 | -0.005 |
| ss_85 | gain code 31 (dB) | 23.79 | 23.77 | -0.019 |
| ff_-20 | gain_error | 0.02839 | 0.04913 | +0.021 |
| ff_-20 | hp_corner | 0.1942 | 0.1949 | +0.3 % |
| ff_-20 | lp_corner | 13.2 | 13.23 | +0.2 % |
| ff_-20 | output_dc | 0.9631 | 0.9631 | +0.000 |
| ff_-20 | supply_current | 9.759 | 9.759 | +0.0 % |
| ff_-20 | gain code 1 (dB) | -6.049 | -6.045 | +0.004 |
| ff_-20 | gain code 2 (dB) | -0.0281 | -0.02465 | +0.003 |
| ff_-20 | gain code 4 (dB) | 5.993 | 5.995 | +0.002 |
| ff_-20 | gain code 8 (dB) | 12.01 | 12.01 | -0.000 |
| ff_-20 | gain code 16 (dB) | 18.04 | 18.03 | -0.007 |
| ff_-20 | gain code 31 (dB) | 23.78 | 23.76 | -0.025 |

## kuwen_amp: CACE beside Kuwen's bench (tt 27 C)

| netlist | figure | CACE | Kuwen | difference | allowed | agree |
|---|---|---|---|---|---|---|
| schematic | supply_current | 9.126 | 9.12578 | +0.002 % | 0.20 % | yes |
| schematic | open_loop_gain | 97.206 | 97.2058 | +0.0002 | 0.002 | yes |
| schematic | gbw | 274.191 | 272.5 | +0.620 % | 0.76 % | yes |
| schematic | phase_margin | 63.657 | 63.6574 | -0.0004 | 0.002 | yes |
| schematic | psrr_plus_1k | 89.847 | 89.8473 | -0.0003 | 0.002 | yes |
| schematic | psrr_minus_1k | 49.2487 | 49.2487 | -0.0000 | 0.002 | yes |
| schematic | input_noise_10k | 69.999 | 69.9991 | -0.000 % | 0.20 % | yes |
| schematic | slew_up | 0.21 | 0.210042 | -0.020 % | 1.75 % | yes |
| schematic | slew_down | 0.217 | 0.216803 | +0.091 % | 1.81 % | yes |
| rcx | supply_current | 9.126 | 9.12625 | -0.003 % | 0.20 % | yes |
| rcx | open_loop_gain | 97.196 | 97.1963 | -0.0003 | 0.002 | yes |
| rcx | gbw | 273.987 | 272.304 | +0.618 % | 0.76 % | yes |
| rcx | phase_margin | 63.046 | 63.0463 | -0.0003 | 0.002 | yes |
| rcx | psrr_plus_1k | 89.791 | 89.7911 | -0.0001 | 0.002 | yes |
| rcx | psrr_minus_1k | 49.2395 | 49.2395 | -0.0000 | 0.002 | yes |
| rcx | input_noise_10k | 70.128 | 70.1283 | -0.000 % | 0.20 % | yes |
| rcx | slew_up | 0.207 | 0.207338 | -0.163 % | 1.73 % | yes |
| rcx | slew_down | 0.217 | 0.21681 | +0.087 % | 1.81 % | yes |

| netlist | CACE wall (s) | Kuwen wall (s) | CACE / Kuwen |
|---|---|---|---|
| schematic | 33.4 | 15.3 | 2.18 |
| rcx | 76.7 | 162.4 | 0.47 |
