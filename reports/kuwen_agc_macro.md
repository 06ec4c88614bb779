# kuwen_agc macro: synthesis, place and route, sign-off

Written by `make logic-layout` (kuwen/logic_macro.py) from the run it reports.

| check | value | limit | result |
|---|---|---|---|
| read_slang synthesis, no latch | read_slang True, latches [], flops 68 | none | pass |
| gate-level sim (routed netlist) | PASS (0 FAIL lines, settling 16 bits) | all tb checks | pass |
| GLS planted fault (g1[5] stuck) | caught | caught | pass |
| Magic drc(full) | 0 | 0 | pass |
| KLayout sky130A_mr.drc | 0 | 0 | pass |
| LVS netgen vs routed netlist | match | match | pass |
| LVS planted fault (cell removed) | caught | caught | pass |
| setup slack at 32 kHz | 24992.8 ns | >= 0 | pass |
| hold slack | 0.487 ns | >= 0 | pass |

| figure | value |
|---|---|
| size | 154.025 x 95.615 um = 14727 um2 |
| core area | 12296 um2 |
| cell area (taps in, fill out) | 5365 um2 |
| utilisation (cells incl. taps / core) | 43.6 % |
| logic cells (without fill and tap) | 498 (68 flops) |
| cells with taps (fill excluded) | 663 |
| power, flow's estimate (default activity, tt) | 0.49 uW |
| ORFS wall time (2 jobs) | 263.1 s |
| GLS build + run | 0.3 + 143.5 s |
| DRC, LVS | 28.3 s, 8.7 s |

Pins: every signal pin on the north edge, met2; supplies DVDD/DVSS as met4 stripes across the macro (pins at both edges).

| pin | direction | layer | edge | x (um) |
|---|---|---|---|---|
| slice | INPUT | met2 | north | 20.930 |
| lvl_hi | INPUT | met2 | north | 23.690 |
| lvl_lo | INPUT | met2 | north | 26.450 |
| comp_clk | OUTPUT | met2 | north | 29.210 |
| det_rst | OUTPUT | met2 | north | 31.970 |
| g1[0] | OUTPUT | met2 | north | 34.730 |
| g1[1] | OUTPUT | met2 | north | 37.490 |
| g1[2] | OUTPUT | met2 | north | 40.250 |
| g1[3] | OUTPUT | met2 | north | 43.010 |
| g1[4] | OUTPUT | met2 | north | 45.770 |
| g1[5] | OUTPUT | met2 | north | 48.530 |
| g2[0] | OUTPUT | met2 | north | 51.290 |
| g2[1] | OUTPUT | met2 | north | 54.050 |
| g2[2] | OUTPUT | met2 | north | 56.810 |
| g2[3] | OUTPUT | met2 | north | 59.570 |
| g2[4] | OUTPUT | met2 | north | 62.330 |
| g2[5] | OUTPUT | met2 | north | 65.090 |
| clk | INPUT | met2 | north | 67.850 |
| rst_n | INPUT | met2 | north | 70.610 |
| wake_code[0] | INPUT | met2 | north | 73.370 |
| wake_code[1] | INPUT | met2 | north | 76.130 |
| wake_code[2] | INPUT | met2 | north | 78.890 |
| wake_code[3] | INPUT | met2 | north | 81.650 |
| wake_code[4] | INPUT | met2 | north | 84.410 |
| wake_code[5] | INPUT | met2 | north | 87.170 |
| wake_code[6] | INPUT | met2 | north | 89.930 |
| wake_code[7] | INPUT | met2 | north | 92.690 |
| wake_code[8] | INPUT | met2 | north | 95.450 |
| wake_code[9] | INPUT | met2 | north | 98.210 |
| wake_code[10] | INPUT | met2 | north | 100.970 |
| wake_code[11] | INPUT | met2 | north | 103.730 |
| wake_code[12] | INPUT | met2 | north | 106.490 |
| wake_code[13] | INPUT | met2 | north | 109.250 |
| wake_code[14] | INPUT | met2 | north | 112.010 |
| wake_code[15] | INPUT | met2 | north | 114.770 |
| wake_thr[0] | INPUT | met2 | north | 117.530 |
| wake_thr[1] | INPUT | met2 | north | 120.290 |
| wake_thr[2] | INPUT | met2 | north | 123.050 |
| wake_thr[3] | INPUT | met2 | north | 125.810 |
| wake_thr[4] | INPUT | met2 | north | 128.570 |
| wake | OUTPUT | met2 | north | 131.330 |
| bit_stb | OUTPUT | met2 | north | 134.090 |
| bit_val | OUTPUT | met2 | north | 136.850 |
| gain_idx[0] | OUTPUT | met2 | north | 139.610 |
| gain_idx[1] | OUTPUT | met2 | north | 142.370 |
| gain_idx[2] | OUTPUT | met2 | north | 145.130 |
| gain_idx[3] | OUTPUT | met2 | north | 147.890 |
| gain_idx[4] | OUTPUT | met2 | north | 150.650 |
