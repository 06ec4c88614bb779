# Full sign-off: every block, every corner, temperature, supply, R/C corner and both Monte Carlos

Written by `python -m kuwen.signoff_full` (the end of `make signoff-full FORM=short`) on 2026-12-16 19:06 from the records in build/spec/, after 1.6 h of simulation. Cases: 17 with the kit's nominal R and C (tt/ss/ff/sf/fs at -20/27/85 C, tt at 1.71 and 1.89 V) and 60 with the R/C extremes (every MOS corner with each of rlcl, rhch, rhcl, rlch: res_xhigh_po -15/+15 %, MiM low/high, the kit's ll/hh/hl/lh lines; kuwen/pdk.py), each at -20/27/85 C; case keys read `ff-rlcl_85`. Monte Carlo `tt_mm` draws mismatch, `mc_mm` the kit's process section with mismatch on (the kit's process spread of the sheet resistances is written GAUSS(0, ...), zero under ngspice: tests/test_corners.py). Bench form: short. Run on this machine (load 7-19 on 8 shared cores), 16:58-19:06, as the same kuwen.signoff commands the target runs, split by rows so that the cheap benches of every block finished first; the schematic part in full; the extracted netlists (with coupling) at the CI cases (tt 27, ss 85, ff -20, ss-rhch -20) plus ff-rlcl 85, fs-rlcl 85, sf-rhch -20 and fs-rhch 85 for the amplifier and the gain stage, their CI Monte Carlo (30), and the PTAT at all 77 cases with both 300-copy Monte Carlos. The coverage lists below name every case that was not run.

Worst value and case per row; a row counts when every record of it passes in both views. Coverage below lists every case a row has no record of: those were not run.

## kuwen_amp

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| supply_current | uA | <= 10 | <= 12 | 9.291 ff_85 | 9.292 ff-rlcl_85 | 77 / 8 | 0 / 0 | yes |
| open_loop_gain | dB | >= 80 | >= 80 | 96.63 fs-rhch_85 | 96.63 fs-rhch_85 | 77 / 8 | 0 / 0 | yes |
| gbw | kHz | >= 200 | >= 200 | 216.8 fs-rhch_85 | 217 fs-rhch_85 | 77 / 8 | 0 / 0 | yes |
| phase_margin | deg | >= 55 | >= 50 | 56.84 mc | 59.51 mc | 79 / 9 | 0 / 0 | yes |
| slew_rate | V/us | >= 0.1 | >= 0.1 | 0.1535 sf-rhch_-20 | 0.1527 sf-rhch_-20 | 77 / 8 | 0 / 0 | yes |
| output_swing_low | V | <= 0.2 | <= 0.2 | 0.1909 ff-rlcl_85 | 0.1911 ff-rlcl_85 | 75 / 8 | 0 / 0 | yes |
| output_swing_high | V | >= 1.6 | >= 1.6 | 1.618 ss-rlcl_85 | 1.618 ss_85 | 75 / 8 | 0 / 0 | yes |
| thd | dB | <= -50 | <= -50 | -92.37 sf-rhch_-20 | -92.28 sf-rhch_-20 | 77 / 8 | 0 / 0 | yes |
| input_noise_10k | nV/rtHz | <= 100 | <= 100 | 81.53 fs-rhch_85 | 81.65 fs-rhch_85 | 77 / 8 | 0 / 0 | yes |
| offset_sigma | mV | <= 3 | <= 3 | 0.9343 mc | 1.074 mc | 2 / 1 | 0 / 0 | yes |
| psrr_plus_1k | dB | >= 50 | >= 50 | 78.32 sf-rhch_-20 | 78.29 sf-rhch_-20 | 77 / 8 | 0 / 0 | yes |
| settling_1pct | us | <= 100 | <= 10 | 56.26 fs-rhch_85 | 57.04 fs-rhch_85 | 77 / 8 | 0 / 0 | yes |
| area | mm2 | <= 0.04 | <= 0.04 | 0.02982 layout | 0.02982 layout | 1 / 1 | 0 / 0 | yes |

- schematic: Monte Carlo mc_mm n=300, tt_mm n=300
  - every row has a record at all 77 cases
- rcx: Monte Carlo tt_mm n=30; no record of mc_mm
  - supply_current, open_loop_gain, gbw, phase_margin, slew_rate, thd, input_noise_10k, psrr_plus_1k, settling_1pct: no record at 69 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff_27 and 57 more
  - output_swing_low, output_swing_high: no record at 67 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff_27 and 55 more

## kuwen_ptat

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| output_current | uA | >= 0.35 and <= 0.75 | - | 0.3569 sf-rhch_-20 | 0.357 sf-rhch_-20 | 75 / 75 | 0 / 0 | yes |
| temperature_ratio | x | >= 1.41 and <= 1.9 | - | 1.481 ff-rhch_27 | 1.482 ff-rhch_-20 | 75 / 75 | 0 / 0 | yes |
| supply_sensitivity | %/V | >= -30 and <= 30 | - | 24.31 sf-rlcl_-20 | 24.35 sf-rlcl_-20 | 75 / 75 | 0 / 0 | yes |
| supply_current | uA | <= 3 | - | 3.094 fs-rlcl_85 FAIL | 3.095 fs-rlcl_85 FAIL | 75 / 75 | 10 / 10 | **NO** |
| startup_time | us | <= 20 | - | 10.03 sf-rhch_-20 | 10.85 sf-rhch_-20 | 75 / 75 | 0 / 0 | yes |
| output_current_sigma | % | <= 4 | - | 4.493 mc FAIL | 4.151 mc FAIL | 2 / 2 | 1 / 1 | **NO** |

- schematic: Monte Carlo mc_mm n=300, tt_mm n=300
  - every row has a record at all 77 cases
- rcx: Monte Carlo mc_mm n=300, tt_mm n=300
  - every row has a record at all 77 cases

Failing records (22):

| row | view | case | value | our limit | brief |
|---|---|---|---|---|---|
| output_current_sigma | rcx | mc tt_mm n=300 seeds 1001-1030 | 4.151 % | <= 4 | - |
| output_current_sigma | schematic | mc tt_mm n=300 seeds 1001-1030 | 4.493 % | <= 4 | - |
| supply_current | rcx | fs-rlcl_85 (nspf) | 3.095 uA | <= 3 | - |
| supply_current | rcx | fs-rlch_85 (nspf) | 3.095 uA | <= 3 | - |
| supply_current | rcx | ff-rlcl_85 (nfpf) | 3.087 uA | <= 3 | - |
| supply_current | rcx | ff-rlch_85 (nfpf) | 3.087 uA | <= 3 | - |
| supply_current | rcx | tt-rlcl_85 | 3.048 uA | <= 3 | - |
| supply_current | rcx | tt-rlch_85 | 3.048 uA | <= 3 | - |
| supply_current | rcx | ss-rlcl_85 (nsps) | 3.007 uA | <= 3 | - |
| supply_current | rcx | ss-rlch_85 (nsps) | 3.007 uA | <= 3 | - |
| supply_current | rcx | sf-rlcl_85 (nfps) | 3.001 uA | <= 3 | - |
| supply_current | rcx | sf-rlch_85 (nfps) | 3.001 uA | <= 3 | - |
| supply_current | schematic | fs-rlcl_85 (nspf) | 3.094 uA | <= 3 | - |
| supply_current | schematic | fs-rlch_85 (nspf) | 3.094 uA | <= 3 | - |
| supply_current | schematic | ff-rlcl_85 (nfpf) | 3.086 uA | <= 3 | - |
| supply_current | schematic | ff-rlch_85 (nfpf) | 3.086 uA | <= 3 | - |
| supply_current | schematic | tt-rlcl_85 | 3.045 uA | <= 3 | - |
| supply_current | schematic | tt-rlch_85 | 3.045 uA | <= 3 | - |
| supply_current | schematic | ss-rlcl_85 (nsps) | 3.008 uA | <= 3 | - |
| supply_current | schematic | ss-rlch_85 (nsps) | 3.008 uA | <= 3 | - |
| supply_current | schematic | sf-rlcl_85 (nfps) | 3 uA | <= 3 | - |
| supply_current | schematic | sf-rlch_85 (nfps) | 3 uA | <= 3 | - |

## kuwen_pga

| row | unit | our limit | brief | schematic worst | extracted worst | records (sch / rcx) | failing (sch / rcx) | ok |
|---|---|---|---|---|---|---|---|---|
| supply_current | uA | <= 15 | - | 16.01 ff-rlcl_85 FAIL | 16.02 ff-rlcl_85 FAIL | 75 / 8 | 10 / 2 | **NO** |
| bias_current | uA | >= 0.35 and <= 0.75 | - | 0.3568 sf-rhch_-20 | 0.357 sf-rhch_-20 | 75 / 8 | 0 / 0 | yes |
| gain_error | dB | <= 0.5 | - | 0.04772 fs-rhch_-20 | 0.2966 fs-rlcl_85 | 75 / 8 | 0 / 0 | yes |
| gain_step_error | dB | <= 0.5 | - | 0.002926 fs-rhch_-20 | 0.1381 ff-rlcl_85 | 75 / 8 | 0 / 0 | yes |
| settling_1pct | us | <= 100 | <= 10 | 68.98 fs-rhch_-20 | 71.64 sf-rhch_-20 | 75 / 8 | 0 / 0 | yes |
| thd | dB | <= -50 | <= -50 | -80.46 fs-rlch_-20 | -80.05 ss-rhch_-20 | 75 / 8 | 0 / 0 | yes |
| output_swing_thd | dB | <= -40 | - | -62.28 fs-rhcl_85 | -74.17 fs-rlcl_85 | 75 / 8 | 0 / 0 | yes |
| noise_band | uV rms | <= 70 | - | 12.51 fs-rhcl_85 | 12.7 fs-rhch_85 | 75 / 8 | 0 / 0 | yes |
| hp_corner | Hz | <= 2 | - | 1.72 fs-rlcl_85 | 1.592 fs-rlcl_85 | 75 / 8 | 0 / 0 | yes |
| lp_corner | kHz | >= 5 | - | 10.29 fs-rhch_-20 | 9.957 sf-rhch_-20 | 75 / 8 | 0 / 0 | yes |
| psrr_plus_1k | dB | >= 50 | >= 50 | 69.41 sf-rlch_-20 | 68.42 sf-rhch_-20 | 75 / 8 | 0 / 0 | yes |
| output_dc | V | >= 0.8 and <= 1 | - | 0.8399 sf-rlcl_85 | 0.8422 ss_85 | 75 / 8 | 0 / 0 | yes |
| gain_error_mc | dB | <= 0.5 | - | 0.1564 mc | 0.2817 mc | 2 / 1 | 0 / 0 | yes |
| output_offset_sigma | mV | <= 20 | - | 1.007 mc | 0.8637 mc | 2 / 1 | 0 / 0 | yes |

- schematic: Monte Carlo mc_mm n=100, tt_mm n=100
  - every row has a record at all 77 cases
- rcx: Monte Carlo tt_mm n=30; no record of mc_mm
  - supply_current, bias_current, gain_error, gain_step_error, settling_1pct, thd, output_swing_thd, noise_band, hp_corner, lp_corner, psrr_plus_1k, output_dc: no record at 67 case(s): ff-rhch_-20, ff-rhch_27, ff-rhch_85, ff-rhcl_-20, ff-rhcl_27, ff-rhcl_85, ff-rlch_-20, ff-rlch_27, ff-rlch_85, ff-rlcl_-20, ff-rlcl_27, ff_27 and 55 more

Failing records (12):

| row | view | case | value | our limit | brief |
|---|---|---|---|---|---|
| supply_current | rcx | ff-rlcl_85 (nfpf) | 16.02 uA | <= 15 | - |
| supply_current | rcx | fs-rlcl_85 (nspf) | 15.93 uA | <= 15 | - |
| supply_current | schematic | ff-rlcl_85 (nfpf) | 16.01 uA | <= 15 | - |
| supply_current | schematic | ff-rlch_85 (nfpf) | 16.01 uA | <= 15 | - |
| supply_current | schematic | fs-rlcl_85 (nspf) | 15.92 uA | <= 15 | - |
| supply_current | schematic | fs-rlch_85 (nspf) | 15.92 uA | <= 15 | - |
| supply_current | schematic | tt-rlcl_85 | 15.74 uA | <= 15 | - |
| supply_current | schematic | tt-rlch_85 | 15.74 uA | <= 15 | - |
| supply_current | schematic | sf-rlcl_85 (nfps) | 15.56 uA | <= 15 | - |
| supply_current | schematic | sf-rlch_85 (nfps) | 15.56 uA | <= 15 | - |
| supply_current | schematic | ss-rlcl_85 (nsps) | 15.44 uA | <= 15 | - |
| supply_current | schematic | ss-rlch_85 (nsps) | 15.44 uA | <= 15 | - |

## Layout checks

| check | cell | result | ok |
|---|---|---|---|
| drc | kuwen_amp | magic 0, klayout 0 errors | yes |
| drc | kuwen_cl20p | magic 0, klayout 0 errors | yes |
| drc | kuwen_pga | magic 0, klayout 0 errors | yes |
| drc | kuwen_pga_bank | magic 0, klayout 0 errors | yes |
| drc | kuwen_ptat | magic 0, klayout 0 errors | yes |
| drc | kuwen_rtest | magic 0, klayout 0 errors | yes |
| drc | kuwen_vcmref | magic 0, klayout 0 errors | yes |
| lvs | kuwen_amp | match uniquely | yes |
| lvs | kuwen_cl20p | match uniquely | yes |
| lvs | kuwen_pga | match uniquely | yes |
| lvs | kuwen_pga round trip | pnp counts, resistor lengths | yes |
| lvs | kuwen_pga_bank | match uniquely | yes |
| lvs | kuwen_ptat | match uniquely | yes |
| lvs | kuwen_ptat round trip | pnp counts, resistor lengths | yes |
| lvs | kuwen_rtest | match uniquely | yes |
| lvs | kuwen_rtest round trip | pnp counts, resistor lengths | yes |
| lvs | kuwen_vcmref | match uniquely | yes |
| lvs | kuwen_vcmref round trip | pnp counts, resistor lengths | yes |
| rules | kuwen_amp | clean | yes |
| rules | kuwen_pga_bank | clean | yes |
| rules | kuwen_ptat | clean | yes |

**Verdict: FAIL.** Rows failing: kuwen_ptat.supply_current, kuwen_ptat.output_current_sigma, kuwen_pga.supply_current. Layout checks failing: none. Record sets incomplete: 25.
