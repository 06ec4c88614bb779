# kuwen_agc macro: synthesis, place and route, sign-off

Written by `make logic-layout` (kuwen/logic_macro.py) from the run it reports.

| check | value | limit | result |
|---|---|---|---|
| read_slang synthesis, no latch | read_slang True, latches [], flops 68 | none | pass |
| gate-level sim (routed netlist) | PASS (0 FAIL lines, settling 16 bits) | all tb checks | pass |
| GLS planted fault (g1[5] stuck) | caught | caught | pass |
| d_cosim: routed (Icarus) vs RTL (Verilator) | 0 differing samples of 5169, ladder [17, 16, 14, 10, 2, 0] | 0 | pass |
| Magic drc(full) | 0 | 0 | pass |
| KLayout sky130A_mr.drc | 0 | 0 | pass |
| LVS netgen vs routed netlist | match | match | pass |
| LVS vs the SPICE export (kuwen_agc.spice) | match | match | pass |
| LVS planted fault (cell removed) | caught | caught | pass |
| setup slack at 32 kHz | 24992.7 ns | >= 0 | pass |
| hold slack | 0.479 ns | >= 0 | pass |

| figure | value |
|---|---|
| size | 155.480 x 97.920 um = 15225 um2 |
| core area | 12572 um2 |
| cell area (taps in, fill out) | 5405 um2 |
| utilisation (cells incl. taps / core) | 43.0 % |
| logic cells (without fill and tap) | 498 (68 flops) |
| cells with taps (fill excluded) | 668 |
| power, flow's estimate (default activity, tt) | 0.50 uW |
| ORFS wall time (2 jobs) | 181.2 s |
| GLS build + run | 0.1 + 165.0 s |
| DRC, LVS | 16.3 s, 6.9 s |

Pins: every signal pin on the north edge, met2; supplies DVDD/DVSS as met4 stripes across the macro (pins at both edges).

| pin | direction | layer | edge | x (um) |
|---|---|---|---|---|
| slice | INPUT | met2 | north | 13.110 |
| lvl_hi | INPUT | met2 | north | 15.870 |
| lvl_lo | INPUT | met2 | north | 18.630 |
| comp_clk | OUTPUT | met2 | north | 21.390 |
| det_rst | OUTPUT | met2 | north | 24.150 |
| g1[0] | OUTPUT | met2 | north | 26.910 |
| g1[1] | OUTPUT | met2 | north | 29.670 |
| g1[2] | OUTPUT | met2 | north | 32.430 |
| g1[3] | OUTPUT | met2 | north | 35.190 |
| g1[4] | OUTPUT | met2 | north | 37.950 |
| g1[5] | OUTPUT | met2 | north | 40.710 |
| g2[0] | OUTPUT | met2 | north | 43.470 |
| g2[1] | OUTPUT | met2 | north | 46.230 |
| g2[2] | OUTPUT | met2 | north | 48.990 |
| g2[3] | OUTPUT | met2 | north | 51.750 |
| g2[4] | OUTPUT | met2 | north | 54.510 |
| g2[5] | OUTPUT | met2 | north | 57.270 |
| clk | INPUT | met2 | north | 60.030 |
| rst_n | INPUT | met2 | north | 62.790 |
| wake_code[0] | INPUT | met2 | north | 65.550 |
| wake_code[1] | INPUT | met2 | north | 68.310 |
| wake_code[2] | INPUT | met2 | north | 71.070 |
| wake_code[3] | INPUT | met2 | north | 73.830 |
| wake_code[4] | INPUT | met2 | north | 76.590 |
| wake_code[5] | INPUT | met2 | north | 79.350 |
| wake_code[6] | INPUT | met2 | north | 82.110 |
| wake_code[7] | INPUT | met2 | north | 84.870 |
| wake_code[8] | INPUT | met2 | north | 87.630 |
| wake_code[9] | INPUT | met2 | north | 90.390 |
| wake_code[10] | INPUT | met2 | north | 93.150 |
| wake_code[11] | INPUT | met2 | north | 95.910 |
| wake_code[12] | INPUT | met2 | north | 98.670 |
| wake_code[13] | INPUT | met2 | north | 101.430 |
| wake_code[14] | INPUT | met2 | north | 104.190 |
| wake_code[15] | INPUT | met2 | north | 106.950 |
| wake_thr[0] | INPUT | met2 | north | 109.710 |
| wake_thr[1] | INPUT | met2 | north | 112.470 |
| wake_thr[2] | INPUT | met2 | north | 115.230 |
| wake_thr[3] | INPUT | met2 | north | 117.990 |
| wake_thr[4] | INPUT | met2 | north | 120.750 |
| wake | OUTPUT | met2 | north | 123.510 |
| bit_stb | OUTPUT | met2 | north | 126.270 |
| bit_val | OUTPUT | met2 | north | 129.030 |
| gain_idx[0] | OUTPUT | met2 | north | 131.790 |
| gain_idx[1] | OUTPUT | met2 | north | 134.550 |
| gain_idx[2] | OUTPUT | met2 | north | 137.310 |
| gain_idx[3] | OUTPUT | met2 | north | 140.070 |
| gain_idx[4] | OUTPUT | met2 | north | 142.830 |
