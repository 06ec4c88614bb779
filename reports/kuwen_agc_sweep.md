# kuwen_agc: the co-simulation's 2 dB sweep (schematic chain, tt 27 C)

Written by `make cosim-full` (`python -m blocks.kuwen_agc.sweep`) on 2026-12-17 01:58 UTC: the range bench (the whole chain with the logic in d_cosim, the frame of `cosim.frame_bits()`) at every 2 dB of 2-200 mVpp. 16 of 21 levels inside the brief's 0.5 Vpp +-2 dB, settled within 14 bits from reset (the settling rows' limit) and woken.

| input mVpp | output Vpp | dB re 0.5 Vpp (brief +-2) | settling bits (limit 14) | wake | bit errors | ok |
|---|---|---|---|---|---|---|
| 2.00 | 0.531 | +0.53 | 0 | 1 | 0/17 | yes |
| 2.52 | 0.502 | +0.03 | 2 | 1 | 0/17 | yes |
| 3.17 | 0.602 | +1.61 | 29 | 1 | 0/17 | **NO** |
| 3.99 | 0.563 | +1.03 | 19 | 1 | 0/17 | **NO** |
| 5.02 | 0.562 | +1.01 | 4 | 1 | 0/17 | yes |
| 6.32 | 0.531 | +0.51 | 10 | 1 | 0/17 | yes |
| 7.96 | 0.501 | +0.02 | 7 | 1 | 0/17 | yes |
| 10.02 | 0.473 | -0.48 | 8 | 1 | 0/17 | yes |
| 12.62 | 0.595 | +1.52 | 14 | 1 | 0/17 | yes |
| 15.89 | 0.559 | +0.97 | 6 | 1 | 0/17 | yes |
| 20.00 | 0.529 | +0.49 | 12 | 1 | 0/17 | yes |
| 25.18 | 0.503 | +0.05 | 10 | 1 | 0/17 | yes |
| 31.70 | 0.475 | -0.45 | 12 | 0 | 0/17 | **NO** |
| 39.91 | 0.575 | +1.22 | 31 | 0 | 0/17 | **NO** |
| 50.24 | 0.564 | +1.05 | 9 | 1 | 0/17 | yes |
| 63.25 | 0.537 | +0.62 | 12 | 1 | 0/17 | yes |
| 79.62 | 0.497 | -0.05 | 14 | 1 | 0/17 | yes |
| 100.24 | 0.605 | +1.66 | 19 | 1 | 0/17 | **NO** |
| 126.19 | 0.567 | +1.09 | 12 | 1 | 0/17 | yes |
| 158.87 | 0.555 | +0.91 | 8 | 1 | 0/17 | yes |
| 200.00 | 0.499 | -0.01 | 12 | 1 | 0/17 | yes |
