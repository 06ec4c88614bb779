# Figures and requirements not yet met

Written by `make signoff` (`kuwen/release.py`) on 2026-12-17 from the records on disk (views schematic, rcx, rcx_ci); the second part is kept by hand in `OPEN.hand.md`. `make release` refuses while this list holds a row.

## Measured figures not met

None: every row of every block meets our limit and the brief's figure in every record.

## Brief requirements not built yet (OPEN.hand.md)

- The gain stage's full-form settling and gain-change benches (all 63 codes, 67 code changes) split over several decks and run at every corner and temperature; its full Monte Carlo; `check-full` of the 6-bit stage (issue 14)
- `make signoff-full` run to the end for the merged design: the 6-bit stage, the detector and the comparators at all 77 cases, the full bench form, and the extracted amplifier and gain stage at all 77 cases with both 300-copy Monte Carlos (`reports/signoff_full.md` lists what ran, before the 6-bit stage was merged) (issue 15)
- A bias current that does not follow `res_xhigh_po`'s +-15 % (a trimmed resistor or a MOS-only reference), or a stage that draws less per uA of bias: the gain stage's and the PTAT's supply-current rows at low R, 85 C (issue 15)
- Same-plane sidewall coupling is missing from the post-layout netlists (Magic at a one-unit halo); KLayout-PEX holds it, see `reports/coupling.md` (issue 15)
- Temperature-independent AGC thresholds: `kuwen_compref`'s string current is PTAT (about +-1.5 dB over -20..85 C); needs a PTAT + VBE/R current (issue 16)
- Comparator offset and threshold spread inside the window budget (offset sigma 2.07 mV against 1.5, threshold sigma 11.9 mV against 1.0, window error 0.71 dB against 0.11) and the detector's zero-signal offset spread: preamplifier or calibration, larger string units, a lower-mismatch mirror (issue 16)
- `kuwen_comp` common-mode range: the burst contract's upper threshold REF + 0.594 V needs 1.6 V, the comparator decides up to 1.5 V at tt (1.3 V at ss -20 C): an NMOS-input XHI, or a string hung down from a buffered OUT (issue 16)
- The extracted `kuwen_comp` with wire-to-wire coupling decides one way at 1 mV (offset about -2.2 mV at tt 27 C; -0.07 mV extracted without coupling): its layout's coupling made symmetric (issue 16)
- Extracted Monte Carlo of `kuwen_compref` (its operating point does not converge with mismatch); full corners of `kuwen_envdet` and `kuwen_comp` under the burst contract (issue 16)
- `kuwen_envdet`: the stage's high-pass droop within a frame (up to about 0.9 dB at a 2 Hz corner) is in no row; a valley-hold REF reset with RST would remove it (issue 16)
- The tile's PTAT copies for `kuwen_envdet`'s IBIAS and `kuwen_compref`'s IREF and string current (issue 16, issue 19)
- The whole-chain co-simulation at five levels in CI (a chain deck takes about ten CPU-minutes; CI runs 2 and 200 mVpp), at ss 85 / ff -20, with the extracted chain (`make cosim-postlayout`), and the 2 dB sweep (`make cosim-full`) (issue 17)
- The whole receiver tile laid out (logic synthesized and placed on sky130_fd_sc_hd), signed off with fill and density, and co-simulated after extraction (issue 19)
