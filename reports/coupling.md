# Coupling capacitance: what the extraction now holds

Written by `python -m kuwen.layout.kpex --report` (`make coupling`) on 2026-12-16 from the written GDS. Magic extracts with coupling on at a one-unit halo, each kit device's own terminal coupling taken off (kuwen/layout/pex.py: why); KLayout-PEX 0.6.12's 2.5D engine is the second extractor. The post-layout netlists (`make pex`) carry Magic's figures.

## The gain stage's couplings that matter

| nets | why it matters | Magic (fF) | KLayout-PEX (fF) |
|---|---|---|---|
| sum - OUT | adds to Cf: gain error | 10.7 | 5.59 |
| sum - VDD | PSRR+ | 2.22 | 7.19 |
| vcmf - VDD | PSRR+ (INP) | 2.02 | 7.79 |
| G0 - sum | code-change glitch | 0.195 | 0.079 |
| G1 - sum | code-change glitch | 0.195 | 0.064 |
| G2 - sum | code-change glitch | 0.195 | 0.064 |
| G3 - sum | code-change glitch | 0.195 | 0.064 |
| G4 - sum | code-change glitch | 0.195 | 0.079 |
| g0b - sum | code-change glitch | 0 | 0 |
| g1b - sum | code-change glitch | 0 | 0 |
| g2b - sum | code-change glitch | 0 | 0 |
| g3b - sum | code-change glitch | 0 | 0 |
| g4b - sum | code-change glitch | 0 | 0.046 |
| bot0 - sum | adds to the group's Cin | 5.63 | 3.04 |
| bot1 - sum | adds to the group's Cin | 8.06 | 4.22 |
| bot2 - sum | adds to the group's Cin | 10 | 6.73 |
| bot3 - sum | adds to the group's Cin | 24.5 | 12.7 |
| bot4 - sum | adds to the group's Cin | 35.4 | 23.9 |

Largest signal-to-signal couplings in the gain stage (Magic):

| nets | Magic (fF) | KLayout-PEX (fF) |
|---|---|---|
| bot4 - sum | 35.4 | 23.9 |
| bot3 - bot4 | 28.6 | 36 |
| bot3 - sum | 24.5 | 12.7 |
| bot2 - bot4 | 24.1 | 7.5 |
| OUT - bot4 | 23.2 | 30.4 |
| bot1 - bot4 | 21.8 | 6.27 |
| bot0 - bot4 | 20.7 | 6.66 |
| bot2 - bot3 | 16.3 | 30.8 |
| OUT - bot3 | 14.1 | 4.37 |
| bot1 - bot3 | 14.1 | 4.12 |
| bot0 - bot3 | 12.9 | 4.38 |
| OUT - sum | 10.7 | 5.59 |

## Cross-check on one cell: kuwen_pga_bank, total capacitance per net

Tolerance: Magic / KLayout-PEX inside 0.9-2.6 on every signal net (kuwen/layout/kpex.py TOTAL_RATIO: the reason is written there; tests/test_coupling.py holds it).

| net | Magic (fF) | KLayout-PEX (fF) | ratio | inside |
|---|---|---|---|---|
| B0 | 204.74 | 93.34 | 2.19 | yes |
| B1 | 218.75 | 93.70 | 2.33 | yes |
| B2 | 240.47 | 104.21 | 2.31 | yes |
| B3 | 290.61 | 124.91 | 2.33 | yes |
| B4 | 368.18 | 160.39 | 2.30 | yes |
| OUT | 236.59 | 98.76 | 2.40 | yes |
| SUM | 133.83 | 95.73 | 1.40 | yes |

## The gain stage with the larger coupling of the two per pair

`build/pex/kuwen_pga.rcx_union.spice`: Magic's netlist plus, between named nets, what KLayout-PEX sees beyond it (29 pairs, 161.1 fF; largest: vcm-vcmf +31.44 fF, bot0-bot1 +20.65 fF, sum-vcm +18.58 fF, bot1-bot2 +18.18 fF, bot2-bot3 +14.45 fF, ibias-vcm +13.65 fF). Its `ac` bench at tt 27 C beside the Magic netlist's (view rcx_union in build/spec; not a sign-off view):

| row | Magic netlist | larger of the two | our limit | brief |
|---|---|---|---|---|
| supply_current (uA) | 10.98 | 10.98 | <= 15 | - |
| bias_current (uA) | 0.5113 | 0.5113 | >= 0.35 and <= 0.75 | - |
| gain_error (dB) | 0.2689 | 0.2717 | <= 0.5 | - |
| gain_step_error (dB) | 0.1198 | 0.1201 | <= 0.5 | - |
| hp_corner (Hz) | 0.1891 | 0.1893 | <= 2 | - |
| lp_corner (kHz) | 13.27 | 13.22 | >= 5 | - |
| psrr_plus_1k (dB) | 74.56 | 76.18 | >= 50 | >= 50 |
| output_dc (V) | 0.9011 | 0.9011 | >= 0.8 and <= 1 | - |
