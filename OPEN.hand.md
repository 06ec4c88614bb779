# Brief requirements not built yet

Kept by hand: one line each, with the issue that builds it. `make signoff` copies these lines into
OPEN.md under the measured figures; a line leaves when its issue lands.

- The gain stage's full-form settling and gain-change benches (all 63 codes, 67 code changes) split over several decks and run at every corner and temperature; its full Monte Carlo; `check-full` of the 6-bit stage (issue 14)
- `make signoff-full` run to the end for the merged design: the 6-bit stage, the detector and the comparators at all 77 cases, the full bench form, and the extracted amplifier and gain stage at all 77 cases with both 300-copy Monte Carlos (`reports/signoff_full.md` lists what ran, before the 6-bit stage was merged) (issue 15)
- A bias current that does not follow `res_xhigh_po`'s +-15 % (a trimmed resistor or a MOS-only reference), or a stage that draws less per uA of bias: the gain stage's and the PTAT's supply-current rows at low R, 85 C (issue 15)
- Same-plane sidewall coupling is missing from the post-layout netlists (Magic at a one-unit halo); KLayout-PEX holds it, see `reports/coupling.md` (issue 15)
- Temperature-independent AGC thresholds: `kuwen_compref`'s string current is PTAT (+-1.55 dB over -20..85 C); needs a PTAT + VBE/R current (issue 16)
- Comparator offset and threshold spread inside the 0.5 dB window budget (offset sigma 1.98 mV against 1.2, threshold sigma 5.1 mV against 0.8), and the detector's gain spread (0.045 dB against 0.033): preamplifier or calibration, larger string units, a lower-mismatch mirror (issue 16)
- Extracted Monte Carlo of `kuwen_compref` (its operating point does not converge with mismatch) (issue 16)
- The tile's 0.1 uA PTAT copy for `kuwen_envdet`'s IBIAS and the comparators' reference current (issue 16, issue 19)
- The whole chain co-simulated at 2-200 mV meets 0.5 Vpp +-2 dB and wakes at every level: the detector/reference window assumed DC-balanced OOK (OUT - REF = Vpp/2), but a wake-up frame after silence gives the full step, and REF climbs during the frame (issue 16, issue 17)
- Whole-chain co-simulation at five levels in CI (a chain deck takes about ten CPU-minutes), at ss 85 / ff -20, with the extracted chain (`make cosim-postlayout`), and the 2 dB sweep (`make cosim-full`) run (issue 17)
- Hand-over views: CACE templates for the amplifier's swing, THD, settling and offset rows and for the other blocks; CACE on the extracted netlist in CI; the gain-stage model checked beyond its ac bench (issue 18)
- The whole receiver tile laid out (logic synthesized and placed on sky130_fd_sc_hd), signed off with fill and density, and co-simulated after extraction (issue 19)
