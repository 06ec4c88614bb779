# Full sign-off: every block, every corner, temperature, supply, R/C corner and both Monte Carlos

Written by `python -m kuwen.signoff_full` (the end of `make signoff-full FORM=short`) on 2026-12-17 02:40 UTC from the records in build/spec/. Worst value and case per row over every record, schematic and extracted (with wire-to-wire coupling: kuwen/layout/pex.py); a row counts when every record of it passes in both views. The coverage under each block lists every case and Monte Carlo a row has no record of: those were not run. Each block says which commit, tree and bench form its records came from.

| block | rows | rows with a failing record | rows without a record in a view | schematic records | extracted records | row x view not run at every case | time (sch / rcx) |
|---|---|---|---|---|---|---|---|
| kuwen_amp | 14 | none | offset_sigma | 925 | 61 | 13 | - / - |
| kuwen_ptat | 6 | none | none | 377 | 377 | 0 | - / - |
| kuwen_pga | 17 | none | all | 59 | 0 | 30 | - / - |
| kuwen_agc | 21 | wake_2mV, out_200mV | stages_gain_error, stages_entries, out_6p3mV, wake_6p3mV, settle_6p3mV, out_20mV, wake_20mV, settle_20mV, out_63mV, wake_63mV, settle_63mV, false_wake_noise, false_wake_wrong_code, code_wake, code_wrong_wake | 33 | 6 | 42 | - / - |
| kuwen_comp | 21 | icm_max, offset_sigma, threshold_high, threshold_low, threshold_sigma, window_error | decision_time, metastable_overdrive, regeneration_tau, icm_min, kickback_peak, kickback_residual, energy_per_decision, supply_current, output_rail_error, offset_systematic, hysteresis, area, slicer_level_error, ref_current, ref_supply_current | 72 | 0 | 36 | - / - |
| kuwen_envdet | 16 | zero_offset, late_reset_error | none | 55 | 52 | 25 | - / - |
| kuwen_tile | 13 | area, area_overhead, power_vdd | drc_magic_errors, drc_klayout_errors, lvs_match, density_fom, density_li, density_m1, density_m2, density_m3, density_m4, density_m5 | 26 | 0 | 0 | - / - |

**Verdict: FAIL.** Rows with a failing record: kuwen_agc.wake_2mV, kuwen_agc.out_200mV, kuwen_comp.icm_max, kuwen_comp.offset_sigma, kuwen_comp.threshold_high, kuwen_comp.threshold_low, kuwen_comp.threshold_sigma, kuwen_comp.window_error, kuwen_envdet.zero_offset, kuwen_envdet.late_reset_error, kuwen_tile.area, kuwen_tile.area_overhead, kuwen_tile.power_vdd; rows not passing in both views (failing or without a record): 71. Layout checks failing: none. Record sets incomplete (row x view not run at every case): 146.

Cases: 17 with the kit's nominal R and C (tt/ss/ff/sf/fs at -20/27/85 C, tt at 1.71 and 1.89 V) and 60 with the R/C extremes (every MOS corner with each of rlcl, rhch, rhcl, rlch: res_xhigh_po -15/+15 %, MiM low/high, the kit's ll/hh/hl/lh lines; kuwen/pdk.py), each at -20/27/85 C; case keys read `ff-rlcl_85`. Monte Carlo `tt_mm` draws mismatch, `mc_mm` the kit's process section with mismatch on (the kit's process spread of the sheet resistances is written GAUSS(0, ...), zero under ngspice: tests/test_corners.py). Bench form: short. Run with `make signoff-full` or per block `make -C blocks/<block> signoff-full-schematic signoff-full-rcx FORM=short` (kuwen/signoff_full.py: in parts, resumable); records of other clones merged with `python -m kuwen.records merge`.

## kuwen_amp

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| supply_current | uA | <= 10 | <= 12 | 9.291 ff_85 | 9.218 tt_85 | 77 / 5 | 0 / 0 | yes |
| open_loop_gain | dB | >= 80 | >= 80 | 96.63 fs-rhch_85 | 96.84 ss_-20 | 77 / 5 | 0 / 0 | yes |
| gbw | kHz | >= 200 | >= 200 | 224.5 fs-rhch_85 | 260.3 tt_85 | 77 / 5 | 0 / 0 | yes |
| phase_margin | deg | >= 55 | >= 50 | 57.78 mc | 63.15 tt_85 | 79 / 5 | 0 / 0 | yes |
| slew_rate | V/us | >= 0.1 | >= 0.1 | 0.1611 sf-rhch_-20 | 0.2045 ss_-20 | 77 / 5 | 0 / 0 | yes |
| output_swing_low | V | <= 0.2 | <= 0.2 | 0.1909 ff-rlcl_85 | 0.1909 tt_85 | 75 / 5 | 0 / 0 | yes |
| output_swing_high | V | >= 1.6 | >= 1.6 | 1.618 ss-rlcl_85 | 1.618 tt_85 | 75 / 5 | 0 / 0 | yes |
| thd | dB | <= -50 | <= -50 | -92.9 fs-rlcl_85 | -93.35 tt_85 | 77 / 5 | 0 / 0 | yes |
| input_noise_10k | nV/rtHz | <= 100 | <= 100 | 81.4 fs-rhch_85 | 78.51 tt_85 | 77 / 5 | 0 / 0 | yes |
| offset_sigma | mV | <= 3 | <= 3 | 0.9848 mc | missing | 2 / 0 | 0 / 0 | **NO** |
| psrr_plus_1k | dB | >= 50 | >= 50 | 78.42 sf-rhch_-20 | 84.75 ss_-20 | 77 / 5 | 0 / 0 | yes |
| settling_1pct | us | <= 10 | <= 10 | 8.68 fs-rhch_85 | 7.98 tt_85 | 77 / 5 | 0 / 0 | yes |
| phase_margin_stage | deg | >= 55 | - | 60.71 ss-rlcl_85 | 61.99 ss_-20 | 77 / 5 | 0 / 0 | yes |
| area | mm2 | <= 0.04 | <= 0.04 | 0.03322 layout | 0.03322 layout | 1 / 1 | 0 / 0 | yes |

- schematic: Monte Carlo mc_mm n=300, tt_mm n=300
  - records from 02ccc17fba form short (/work/wt/hsign, 2026-12-16 22:27 to 2026-12-16 22:42 UTC, netlist b9db7dc1c1f9): 925 records
  - every row has a record at all 77 cases
- rcx: Monte Carlo none; no record of mc_mm, tt_mm
  - records from d2d73440e0 form short (/work/wt/hsign, 2026-12-16 23:46 UTC, netlist bdd378591831): 61 records
  - supply_current, open_loop_gain, gbw, phase_margin, slew_rate, thd, input_noise_10k, psrr_plus_1k, settling_1pct, phase_margin_stage: no record at 72 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 60 more
  - output_swing_low, output_swing_high: no record at 70 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 58 more

## kuwen_ptat

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| output_current | uA | >= 0.35 and <= 0.75 | - | 0.3556 sf-rhch_-20 | 0.3556 sf-rhch_-20 | 75 / 75 | 0 / 0 | yes |
| temperature_ratio | x | >= 1.41 and <= 1.9 | - | 1.476 ff-rhch_-20 | 1.476 ff-rhch_-20 | 75 / 75 | 0 / 0 | yes |
| supply_sensitivity | %/V | >= -30 and <= 30 | - | 25.7 sf-rlcl_-20 | 25.72 sf-rlcl_-20 | 75 / 75 | 0 / 0 | yes |
| supply_current | uA | <= 3 | - | 2.103 ff-rlcl_85 | 2.104 ff-rlcl_85 | 75 / 75 | 0 / 0 | yes |
| startup_time | us | <= 20 | - | 17.15 fs-rhch_-20 | 18.25 fs-rhch_-20 | 75 / 75 | 0 / 0 | yes |
| output_current_sigma | % | <= 4 | - | 2.964 mc | 2.947 mc | 2 / 2 | 0 / 0 | yes |

- schematic: Monte Carlo mc_mm n=300, tt_mm n=300
  - records from 2f2074bdbd+ form short (/work/wt/hsign, 2026-12-17 00:35 to 2026-12-17 00:39 UTC, netlist d38c31a308b6): 300 records
  - records from 646af30801 form short (/work/wt/hsign, 2026-12-17 00:39 to 2026-12-17 00:45 UTC, netlist d38c31a308b6): 77 records
  - every row has a record at all 77 cases
- rcx: Monte Carlo mc_mm n=300, tt_mm n=300
  - records from 646af30801 form short (/work/wt/hsign, 2026-12-17 00:39 to 2026-12-17 00:46 UTC, netlist 805842f3bb7d): 327 records
  - records from 2f2074bdbd+ form short (/work/wt/hsign, 2026-12-17 00:37 to 2026-12-17 00:38 UTC, netlist 805842f3bb7d): 50 records
  - every row has a record at all 77 cases

## kuwen_pga

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| supply_current | uA | <= 16.5 | - | 14.53 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| bias_current | uA | >= 0.35 and <= 0.75 | - | 0.3561 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| gain_error | dB | <= 0.5 | - | 0.00892 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| gain_step_error | dB | <= 0.5 | - | 0.0009072 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| settling_1pct | us | <= 10 | <= 10 | 9.58 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| settling_gain_change | us | <= 10 | <= 10 | 8.3 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| loop_phase_margin | deg | >= 55 | - | 64.06 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| loop_phase_margin_mc | deg | >= 55 | - | 62.14 mc | missing | 1 / 0 | 0 / 0 | **NO** |
| thd | dB | <= -50 | <= -50 | -84.1 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| output_swing_thd | dB | <= -40 | - | -69.34 ff_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| noise_band | uV rms | <= 70 | - | 9.82 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| hp_corner | Hz | <= 2 | - | 1.485 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| lp_corner | kHz | >= 5 | - | 88.25 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| psrr_plus_1k | dB | >= 50 | >= 50 | 84.05 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| output_dc | V | >= 0.8 and <= 1 | - | 0.8294 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| gain_error_mc | dB | <= 0.5 | - | 0.03167 mc | missing | 1 / 0 | 0 / 0 | **NO** |
| output_offset_sigma | mV | <= 20 | - | 1.024 mc | missing | 1 / 0 | 0 / 0 | **NO** |

- schematic: Monte Carlo tt_mm n=30; no record of mc_mm
  - records from a5b830a388 form short (/work/ci3, 2026-12-17 02:11 UTC, netlist 7883c4dbcd76): 59 records
  - supply_current, bias_current, gain_error, gain_step_error, settling_1pct, settling_gain_change, loop_phase_margin, thd, output_swing_thd, noise_band, hp_corner, lp_corner, psrr_plus_1k, output_dc: no record at 71 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 59 more
- rcx: Monte Carlo none; no record of mc_mm, tt_mm
  - supply_current, bias_current, gain_error, gain_step_error, settling_1pct, settling_gain_change, loop_phase_margin, thd, output_swing_thd, noise_band, hp_corner, lp_corner, psrr_plus_1k, output_dc: no record at any case

## kuwen_agc

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| stages_gain_error | dB | <= 1 | - | 0.02015 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| stages_entries | entries | >= 8 | - | 11 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| out_2mV | dB | >= -2 and <= 2 | >= -2 and <= 2 | -1.974 ff_-20 | 0.3219 tt_27 | 3 / 1 | 0 / 0 | yes |
| wake_2mV | 1 = woke | >= 1 | >= 1 | 0 ss_85 FAIL | 1 tt_27 | 3 / 1 | 1 / 0 | **NO** |
| settle_2mV | bits | <= 14 | - | 2 ff_-20 | 0 tt_27 | 3 / 1 | 0 / 0 | yes |
| out_6p3mV | dB | >= -2 and <= 2 | >= -2 and <= 2 | 0.4808 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| wake_6p3mV | 1 = woke | >= 1 | >= 1 | 1 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| settle_6p3mV | bits | <= 14 | - | 10 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| out_20mV | dB | >= -2 and <= 2 | >= -2 and <= 2 | 0.4938 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| wake_20mV | 1 = woke | >= 1 | >= 1 | 1 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| settle_20mV | bits | <= 14 | - | 12 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| out_63mV | dB | >= -2 and <= 2 | >= -2 and <= 2 | 0.5834 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| wake_63mV | 1 = woke | >= 1 | >= 1 | 1 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| settle_63mV | bits | <= 14 | - | 12 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| out_200mV | dB | >= -2 and <= 2 | >= -2 and <= 2 | 2.903 ss_85 FAIL | 0.005835 tt_27 | 3 / 1 | 1 / 0 | **NO** |
| wake_200mV | 1 = woke | >= 1 | >= 1 | 1 tt_27 | 1 tt_27 | 3 / 1 | 0 / 0 | yes |
| settle_200mV | bits | <= 14 | - | 12 tt_27 | 12 tt_27 | 3 / 1 | 0 / 0 | yes |
| false_wake_noise | wakes | <= 0 | <= 0 | 0 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| false_wake_wrong_code | wakes | <= 0 | <= 0 | 0 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| code_wake | 1 = woke | >= 1 | >= 1 | 1 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |
| code_wrong_wake | wakes | <= 0 | <= 0 | 0 tt_27 | missing | 1 / 0 | 0 / 0 | **NO** |

- schematic: Monte Carlo none
  - records from ac34a79edd form short (/work/main, 2026-12-17 02:38 UTC, netlist 2dffcfc3a91b): 19 records
  - records from no source recorded form - (- UTC, netlist -): 14 records **(another netlist than the newest records: an older circuit)**
  - stages_gain_error, stages_entries, out_6p3mV, wake_6p3mV, settle_6p3mV, out_20mV, wake_20mV, settle_20mV, out_63mV, wake_63mV, settle_63mV, false_wake_noise, false_wake_wrong_code, code_wake, code_wrong_wake: no record at 74 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 62 more
  - out_2mV, wake_2mV, settle_2mV, out_200mV, wake_200mV, settle_200mV: no record at 72 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 60 more
- rcx: Monte Carlo none
  - records from no source recorded form - (- UTC, netlist -): 6 records
  - stages_gain_error, stages_entries, out_6p3mV, wake_6p3mV, settle_6p3mV, out_20mV, wake_20mV, settle_20mV, out_63mV, wake_63mV, settle_63mV, false_wake_noise, false_wake_wrong_code, code_wake, code_wrong_wake: no record at any case
  - out_2mV, wake_2mV, settle_2mV, out_200mV, wake_200mV, settle_200mV: no record at 74 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 62 more

Failing records (2; the 2 with the least margin):

| row | view | case | value | our limit | brief |
|---|---|---|---|---|---|
| out_200mV | schematic | ss_85 (nsps) | 2.903 dB | >= -2 and <= 2 | >= -2 and <= 2 |
| wake_2mV | schematic | ss_85 (nsps) | 0 1 = woke | >= 1 | >= 1 |

## kuwen_comp

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| decision_time | ns | <= 1000 | - | 6.014 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| metastable_overdrive | uV | <= 10 | - | 10 tt_27 | missing | 4 / 0 | 0 / 0 | **NO** |
| regeneration_tau | ns | <= 100 | - | 0.3865 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| icm_min | V | <= 0.6 | - | 0.5 tt_27 | missing | 4 / 0 | 0 / 0 | **NO** |
| icm_max | V | >= 1.6 | - | 1.3 ss-rhch_-20 FAIL | missing | 4 / 0 | 3 / 0 | **NO** |
| kickback_peak | mV | <= 50 | - | 26.61 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| kickback_residual | uV | <= 4 | - | 0.3871 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| energy_per_decision | fJ | <= 2000 | - | 919.5 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| supply_current | nA | <= 20 | - | 8.173 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| output_rail_error | mV | <= 50 | - | 2.193 ss-rhch_-20 | missing | 4 / 0 | 0 / 0 | **NO** |
| offset_systematic | mV | >= -0.5 and <= 0.5 | - | -0.002076 tt_27 | missing | 4 / 0 | 0 / 0 | **NO** |
| hysteresis | mV | >= -0.1 and <= 0.1 | - | 0.04 tt_27 | missing | 4 / 0 | 0 / 0 | **NO** |
| offset_sigma | mV | <= 1.5 | - | 2.067 mc FAIL | missing | 1 / 0 | 1 / 0 | **NO** |
| area | mm2 | <= 0.006 | - | 0.00369 layout | missing | 1 / 0 | 0 / 0 | **NO** |
| threshold_high | dB | >= 1.45 and <= 1.55 | <= 2 | -0.05295 ff_-20 FAIL | missing | 4 / 0 | 4 / 0 | **NO** |
| threshold_low | dB | >= -1.55 and <= -1.45 | >= -2 | -3.077 ff_-20 FAIL | missing | 4 / 0 | 4 / 0 | **NO** |
| slicer_level_error | mV | >= -10 and <= 10 | - | -4.326 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| ref_current | pA | <= 0.01 | - | 0 tt_27 | missing | 4 / 0 | 0 / 0 | **NO** |
| ref_supply_current | nA | <= 400 | - | 292.1 ss_85 | missing | 4 / 0 | 0 / 0 | **NO** |
| threshold_sigma | mV | <= 1 | - | 6.946 mc FAIL | missing | 1 / 0 | 1 / 0 | **NO** |
| window_error | dB | <= 0.11 | - | 0.4378 mc FAIL | missing | 1 / 0 | 1 / 0 | **NO** |

- schematic: Monte Carlo tt_mm n=10; no record of mc_mm
  - records from 9594637814 form short (/work/main, 2026-12-17 02:18 UTC, netlist 9031105082c4): 72 records
  - decision_time, energy_per_decision, supply_current, output_rail_error, threshold_high, threshold_low, ref_supply_current: no record at 73 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 61 more
  - metastable_overdrive, regeneration_tau, icm_min, icm_max, kickback_peak, kickback_residual, offset_systematic, hysteresis, slicer_level_error, ref_current: no record at 71 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 59 more
- rcx: Monte Carlo none; no record of mc_mm, tt_mm
  - decision_time, energy_per_decision, supply_current, output_rail_error, threshold_high, threshold_low, ref_supply_current: no record at any case
  - metastable_overdrive, regeneration_tau, icm_min, icm_max, kickback_peak, kickback_residual, offset_systematic, hysteresis, slicer_level_error, ref_current: no record at any case

Failing records (14; the 12 with the least margin):

| row | view | case | value | our limit | brief |
|---|---|---|---|---|---|
| icm_max | schematic | ss-rhch_-20 (nsps) | 1.3 V | >= 1.6 | - |
| icm_max | schematic | tt_27 | 1.5 V | >= 1.6 | - |
| icm_max | schematic | ff_-20 (nfpf) | 1.5 V | >= 1.6 | - |
| offset_sigma | schematic | mc tt_mm n=10 seeds 1-1 | 2.067 mV | <= 1.5 | - |
| threshold_high | schematic | ff_-20 (nfpf) | -0.05295 dB | >= 1.45 and <= 1.55 | <= 2 |
| threshold_high | schematic | ss-rhch_-20 (nsps) | -0.05169 dB | >= 1.45 and <= 1.55 | <= 2 |
| threshold_high | schematic | ss_85 (nsps) | 2.996 dB | >= 1.45 and <= 1.55 | <= 2 |
| threshold_low | schematic | ff_-20 (nfpf) | -3.077 dB | >= -1.55 and <= -1.45 | >= -2 |
| threshold_low | schematic | ss-rhch_-20 (nsps) | -3.076 dB | >= -1.55 and <= -1.45 | >= -2 |
| threshold_low | schematic | ss_85 (nsps) | -0.01283 dB | >= -1.55 and <= -1.45 | >= -2 |
| threshold_sigma | schematic | mc tt_mm n=10 seeds 1-1 | 6.946 mV | <= 1 | - |
| window_error | schematic | mc tt_mm n=10 seeds 1-1 | 0.4378 dB | <= 0.11 | - |

## kuwen_envdet

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| transfer_error | dB | <= 0.15 | - | 0.02424 ff_-20 | 0.05233 ff_-20 | 4 / 4 | 0 / 0 | yes |
| gain | V/V | >= 0.97 and <= 1.03 | - | 0.9976 ff_-20 | 0.9949 ff_-20 | 4 / 4 | 0 / 0 | yes |
| attack_time | us | <= 1000 | <= 1000 | 430.5 ss-rhch_-20 | 461 ss-rhch_-20 | 4 / 4 | 0 / 0 | yes |
| droop | dB | <= 0.1 | - | 0.06049 ss_85 | 0.06336 ss_85 | 4 / 4 | 0 / 0 | yes |
| ripple | mV | <= 2 | - | 1.292 ss_85 | 1.514 ss_85 | 4 / 4 | 0 / 0 | yes |
| input_range_low_error | dB | <= 1 | - | 0.2929 ss_85 | 0.5355 ss_85 | 4 / 4 | 0 / 0 | yes |
| input_range_high_error | dB | <= 0.5 | - | 0.01833 ff_-20 | 0.0365 ff_-20 | 4 / 4 | 0 / 0 | yes |
| zero_offset | mV | >= -5 and <= 5 | - | 4.634 ss-rhch_-20 | 5.475 ff_-20 FAIL | 4 / 4 | 0 / 2 | **NO** |
| supply_current | uA | <= 0.5 | <= 1 | 0.3839 ss_85 | 0.3838 ss_85 | 4 / 4 | 0 / 0 | yes |
| psrr | dB | >= 40 | - | 48.34 tt_27 | 53.84 ss_85 | 4 / 4 | 0 / 0 | yes |
| ref_hold | mV | <= 5 | - | 2.588 ss_85 | 3.938 ss_85 | 4 / 4 | 0 / 0 | yes |
| late_reset_error | dB | <= 0.1 | - | 1.907 ss_85 FAIL | 1.912 ss_85 FAIL | 4 / 4 | 4 / 4 | **NO** |
| gain_error_mc | dB | <= 0.25 | - | 0.05226 mc | 0.05786 mc | 2 / 1 | 0 / 0 | yes |
| gain_sigma | dB | <= 0.033 | - | 0.01549 mc | 0.01093 mc | 2 / 1 | 0 / 0 | yes |
| zero_offset_sigma | mV | <= 1.5 | - | 1.156 mc | 1.041 mc | 2 / 1 | 0 / 0 | yes |
| area | mm2 | <= 0.02 | - | 0.01728 layout | 0.01728 layout | 1 / 1 | 0 / 0 | yes |

- schematic: Monte Carlo mc_mm n=200, tt_mm n=20
  - records from no source recorded form - (- UTC, netlist -): 55 records
  - transfer_error, gain, attack_time, droop, ripple, input_range_low_error, input_range_high_error, zero_offset, supply_current, psrr, ref_hold, late_reset_error: no record at 71 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 59 more
- rcx: Monte Carlo tt_mm n=20; no record of mc_mm
  - records from no source recorded form - (- UTC, netlist -): 52 records
  - transfer_error, gain, attack_time, droop, ripple, input_range_low_error, input_range_high_error, zero_offset, supply_current, psrr, ref_hold, late_reset_error: no record at 71 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff-rlcl_85 and 59 more

Failing records (10; the 10 with the least margin):

| row | view | case | value | our limit | brief |
|---|---|---|---|---|---|
| late_reset_error | rcx | ss_85 (nsps) | 1.912 dB | <= 0.1 | - |
| late_reset_error | rcx | ff_-20 (nfpf) | 1.901 dB | <= 0.1 | - |
| late_reset_error | rcx | ss-rhch_-20 (nsps) | 1.893 dB | <= 0.1 | - |
| late_reset_error | rcx | tt_27 | 1.891 dB | <= 0.1 | - |
| late_reset_error | schematic | ss_85 (nsps) | 1.907 dB | <= 0.1 | - |
| late_reset_error | schematic | ff_-20 (nfpf) | 1.891 dB | <= 0.1 | - |
| late_reset_error | schematic | tt_27 | 1.885 dB | <= 0.1 | - |
| late_reset_error | schematic | ss-rhch_-20 (nsps) | 1.877 dB | <= 0.1 | - |
| zero_offset | rcx | ff_-20 (nfpf) | 5.475 mV | >= -5 and <= 5 | - |
| zero_offset | rcx | ss-rhch_-20 (nsps) | 5.352 mV | >= -5 and <= 5 | - |

## kuwen_tile

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| drc_magic_errors | errors | <= 0 | - | 0 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| drc_klayout_errors | errors | <= 0 | - | 0 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| lvs_match | 1 = match | >= 1 | - | 1 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| density_fom | fraction | >= 0.33 and <= 0.57 | - | 0.4847 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| density_li | fraction | >= 0.35 and <= 0.6 | - | 0.5488 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| density_m1 | fraction | >= 0.35 and <= 0.6 | - | 0.5282 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| density_m2 | fraction | >= 0.35 and <= 0.6 | - | 0.5297 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| density_m3 | fraction | >= 0.35 and <= 0.6 | - | 0.505 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| density_m4 | fraction | >= 0.35 and <= 0.6 | - | 0.5058 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| density_m5 | fraction | >= 0.45 and <= 0.76 | - | 0.5499 layout | missing | 2 / 0 | 0 / 0 | **NO** |
| area | mm2 | <= 1 | - | 1.035 layout FAIL | missing | 2 / 0 | 1 / 0 | **NO** |
| area_overhead | ratio | <= 1.5 | - | 1.724 layout FAIL | missing | 2 / 0 | 1 / 0 | **NO** |
| power_vdd | uW | <= 1 | <= 1 | 44.77 tt_27 FAIL | missing | 2 / 0 | 1 / 0 | **NO** |

- schematic: Monte Carlo none
  - records from ac34a79edd form short (/work/main, 2026-12-17 02:39 UTC, netlist 4f0ab748f149): 13 records
  - records from 2c7904490e form short (/work/wt/hcotile, 2026-12-17 02:32 UTC, netlist 4f0ab748f149): 13 records
  - every row has a record at all 77 cases
- rcx: Monte Carlo none
  - every row has a record at all 77 cases

Failing records (3; the 3 with the least margin):

| row | view | case | value | our limit | brief |
|---|---|---|---|---|---|
| area | schematic | layout | 1.035 mm2 | <= 1 | - |
| area_overhead | schematic | layout | 1.724 ratio | <= 1.5 | - |
| power_vdd | schematic | tt_27 (kuwen_agc tile_rcx) | 44.77 uW | <= 1 | <= 1 |

## Layout checks

| check | cell | result | ok |
|---|---|---|---|
| drc | kuwen_agc_bias | magic 0, klayout 0 errors | yes |
| drc | kuwen_amp | magic 0, klayout 0 errors | yes |
| drc | kuwen_cl20p | magic 0, klayout 0 errors | yes |
| drc | kuwen_envdet | magic 0, klayout 0 errors | yes |
| drc | kuwen_pga | magic 0, klayout 0 errors | yes |
| drc | kuwen_pga_bank | magic 0, klayout 0 errors | yes |
| drc | kuwen_ptat | magic 0, klayout 0 errors | yes |
| drc | kuwen_rtest | magic 0, klayout 0 errors | yes |
| drc | kuwen_tile | magic 0, klayout 0 errors | yes |
| drc | kuwen_vcmref | magic 0, klayout 0 errors | yes |
| lvs | kuwen_agc_bias | match uniquely | yes |
| lvs | kuwen_amp | match uniquely | yes |
| lvs | kuwen_cl20p | match uniquely | yes |
| lvs | kuwen_envdet | match uniquely | yes |
| lvs | kuwen_pga | match uniquely | yes |
| lvs | kuwen_pga round trip | pnp counts, resistor lengths | yes |
| lvs | kuwen_pga_bank | match uniquely | yes |
| lvs | kuwen_ptat | match uniquely | yes |
| lvs | kuwen_ptat round trip | pnp counts, resistor lengths | yes |
| lvs | kuwen_rtest | match uniquely | yes |
| lvs | kuwen_rtest round trip | pnp counts, resistor lengths | yes |
| lvs | kuwen_tile | match uniquely | yes |
| lvs | kuwen_vcmref | match uniquely | yes |
| lvs | kuwen_vcmref round trip | pnp counts, resistor lengths | yes |
| rules | kuwen_amp | clean | yes |
| rules | kuwen_pga_bank | clean | yes |
| rules | kuwen_ptat | clean | yes |
