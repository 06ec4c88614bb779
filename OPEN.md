# Figures and requirements not yet met

Written by `make signoff` (`kuwen/release.py`) on 2026-12-17 from the records on disk (views schematic, rcx, rcx_ci); the second part is kept by hand in `OPEN.hand.md`. `make release` refuses while this list holds a row.

## Measured figures not met

| block | row | what | worst value | at | view | brief | our limit |
|---|---|---|---|---|---|---|---|
| kuwen_agc | wake_2mV | fails our limit | 0 | ss_85 (nsps) | schematic | >= 1 | >= 1 |
| kuwen_agc | out_200mV | fails our limit | 2.903 | ss_85 (nsps) | schematic | >= -2 and <= 2 | >= -2 and <= 2 |
| kuwen_comp | icm_max | fails our limit | 1.3 | ss-rhch_-20 (nsps) | schematic | - | >= 1.6 |
| kuwen_comp | energy_per_decision | fails our limit | 2357 | tt_27 | rcx_ci | - | <= 2000 |
| kuwen_comp | supply_current | fails our limit | 20.95 | tt_27 | rcx_ci | - | <= 20 |
| kuwen_comp | offset_sigma | fails our limit | 2.067 | mc tt_mm n=10 seeds 1-1 | schematic | - | <= 1.5 |
| kuwen_comp | threshold_high | fails our limit | -0.05295 | ff_-20 (nfpf) | schematic | <= 2 | >= 1.45 and <= 1.55 |
| kuwen_comp | threshold_low | fails our limit | -3.077 | ff_-20 (nfpf) | schematic | >= -2 | >= -1.55 and <= -1.45 |
| kuwen_comp | threshold_sigma | fails our limit | 6.946 | mc tt_mm n=10 seeds 1-1 | schematic | - | <= 1 |
| kuwen_comp | window_error | fails our limit | 0.4378 | mc tt_mm n=10 seeds 1-1 | schematic | - | <= 0.11 |
| kuwen_envdet | zero_offset | fails our limit | 5.475 | ff_-20 (nfpf) | rcx | - | >= -5 and <= 5 |
| kuwen_envdet | late_reset_error | fails our limit | 1.912 | ss_85 (nsps) | rcx | - | <= 0.1 |
| kuwen_tile | area | fails our limit | 1.035 | layout | schematic | - | <= 1 |
| kuwen_tile | area_overhead | fails our limit | 1.724 | layout | schematic | - | <= 1.5 |
| kuwen_tile | power_vdd | fails our limit | 44.77 | tt_27 (kuwen_agc tile_rcx) | schematic | <= 1 | <= 1 |

## Brief requirements not built yet (OPEN.hand.md)

- `check-full` of the 6-bit stage (every corner with the full-form decks, now split into 8 step and 9 gain-change decks per case: over 20 CPU-hours at two jobs) and its full Monte Carlo: not run (issue 14)
- The extracted gain stage at ss-rhch -20 C: 12.3 us after a gain change and 10.2 us after a step (brief 10 us): the bias at its floor with the resistor high; a bias that does not follow the resistor, a class-AB idle-plate buffer or less bank bus capacitance (issue 14)
- `kuwen_pga` parks its idle plates on `vcmb`, 1.9 mV below OUT and INP (the VCM buffer's offset): a stage-2 code change steps OUT2 by up to 18 mV, and a front end biased off `vcmb` steps the output by its error times the gain change; the front end's bias is in no row (issue 14)
- `make signoff-full` to the end for the merged design: the extracted amplifier (5 of 77 cases, no Monte Carlo), and the gain stage, detector, comparators, chain and tile with the final PTAT (`reports/signoff_full.md` lists what ran and from which commit) (issue 15)
- The PTAT's resistor trim (three binary segments, pins through the gain stage and the tile; `blocks/kuwen_ptat/README.md`): the bias still follows `res_xhigh_po`'s +-15 %; the gain stage's supply row holds by 0.24 uA and the PTAT's IOUT floor by 1.6 % without it (issue 15)
- Same-plane sidewall coupling is missing from the post-layout netlists (Magic at a one-unit halo); KLayout-PEX holds it, see `reports/coupling.md` (issue 15)
- Temperature-independent AGC thresholds: `kuwen_compref`'s string current is PTAT (+1.64 / -1.68 dB at 85 / -20 C; the chain at ss 85 C fails 2 and 200 mVpp through it); a string current of PTAT + VEB/R, hand-sized in `blocks/kuwen_comp/README.md`, not built (issue 16)
- Comparator offset and threshold spread inside the window budget (offset sigma 2.07 mV against 1.5: the pair's area is bounded by kickback, 47.2 of 50 mV at fs 85 C; threshold sigma 6.95 mV against 1.0 (11.9 before the PTAT's resistor grew to 45.2 um: most of it is that resistor's mismatch); window error 0.44 dB against 0.11): NMOS source followers before the pair, a local reference core, trim (issue 16)
- `kuwen_comp` common-mode range: the upper threshold REF + 0.594 V needs 1.6 V, the comparator decides up to 1.5 V at tt (1.3 V at ss -20 C): NMOS source followers or an NMOS-input XHI, or a string hung down from a buffered OUT (issue 16)
- Extracted `kuwen_comp` energy 2357 fJ and supply 21.0 nA at tt 27 C (limits 2000 fJ / 20 nA): the row placer runs every switching net to the trunk column (45-73 fF each); a hand-placed core with local x/y/dn/dp wiring (issue 16)
- Extracted Monte Carlo of `kuwen_comp` (one 10-copy deck runs over 40 min) and of `kuwen_compref` (its operating point does not converge with mismatch); full corners of `kuwen_envdet` and `kuwen_comp` under the burst contract (issue 16)
- `kuwen_envdet` `late_reset_error` 1.9 dB (a reset late in a frame through the stages' 2 Hz high-pass): the stages' high-pass corner must be 0.08 Hz or less at every corner; and its extracted `zero_offset` 5.5 mV at ff -20 C after the mirror was lengthened for the spread (issue 16)
- The tile's PTAT copies for `kuwen_envdet`'s IBIAS and `kuwen_compref`'s IREF and string current (issue 16, issue 19)
- The AGC in the transistor chain does not always settle within its 14-bit bound from reset: the 2 dB sweep at tt 27 C (`make cosim-full`, `reports/kuwen_agc_sweep.md`) holds every level inside 0.5 Vpp +-2 dB (-0.48 ... +1.66 dB), but 31.7 and 39.9 mVpp do not wake and 3.2, 4.0, 39.9 and 100 mVpp settle in 19-31 bits (not yet analysed: the window, 2.99 dB, is only 0.07 dB wider than the ladder's largest step, so a detector or comparator error of that size lets the AGC move on); the middle levels, noise and wrong code at ss 85 / ff -20 C and the extracted chain beyond 2 and 200 mVpp not run (issue 17)
- The extracted tile's co-simulation (`make cosim-tile`, routed logic through Icarus in d_cosim) at ss 85 and ff -20 C, at the middle levels and with the noise bench (tt 27 C at 2 and 200 mVpp and the wrong code pass); the logic's DVDD power (d_cosim draws no current); the gain-bit fault caught by the range check too; `kuwen_agc_chain_tile.rcx.spice` run directly merges the logic's `clk` with the comparators' `CLK` (ngspice ignores case: `chain.py --tile` renames it) (issue 19)
- A compact tile floor plan: 1.035 mm2 against our 1.0 and 1.72 times its cells against 1.5 (the logic's row spans the tile's width for a 155 um macro; the gain stages are mostly their own channels); the tile LEF's obstructions on li1/met1/met2/met5 omit the fill's extent (issue 19)
