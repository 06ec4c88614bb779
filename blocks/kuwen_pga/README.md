# kuwen_pga

The gain stage: `kuwen_amp` (its pin CMFULL low: one 0.98 pF Miller square) in inverting
capacitive feedback, Cf = 2 Cu and a 6-bit binary input bank of 1..32 Cu (gain n/2 for code
n = 1..63, -6 to +29.96 dB; the brief's 0, 6, 12, 18, 24, 30 dB at n = 2, 4, 8, 16, 32, 63),
pseudo-resistor DC feedback, a VCM of a PTAT copy through `res_xhigh_po` over a `pnp_05v5` diode,
the idle plates on that VCM through a 1 uA unity-gain OTA, biased by `kuwen_ptat`.
Pins `VDD VSS VIN OUT G0..G5`. The idle plates keep the loop's feedback factor at
2/(65 + Cpar/Cu), about 1/36, at every code; the AGC's gain plan is `kuwen/gain_plan.py`.

| file | what it is |
|---|---|
| `spec.yaml` | every figure with the brief's beside ours and the reason |
| `params.yaml` | unit capacitor, Cf, pseudo-resistors, VCM string, switches |
| `generator.py` | Hdl21 module; instantiates `kuwen_amp` and `kuwen_ptat` |
| `benches.py` | decks `ac` (gain per code, band, PSRR+, the loop's phase margin read from the closed-loop response), `noise`, `step` (input step, every code), `gain_change` (the code switched with a held input present), `thd`, and the Monte Carlo at codes 1, 32, 63 (gain, offset, loop phase margin) |
| `layout.py` | the whole stage: its own MOS rows, the children placed and routed |
| `bank_layout.py`, `vcm_layout.py` | the common-centroid bank with Cf, and the VCM string |
| `partial.py` | the stage with only amplifier and bank extracted (used by the bank's layout fault) |
| `faults.py` | the 16x group cut (schematic) and opened (layout, extracted), bank DRC and LVS faults |
| `report.py` | the report's own sections and plots |

`make -C blocks/kuwen_pga check`, `check-full`, `layout`, `drc`, `lvs`, `pex`, `postlayout`,
`faults`, `datasheet`.

Not done yet (issue 14): the full form of the `step` and `gain_change` benches (all 63 codes in one
deck, 67 code changes in another) ran past the ngspice runner's 900 s deck timeout at tt 27 C on
the shared machine, so settling at every code is measured only at the CI codes (1, 2, 4, 8, 16, 32,
63; changes onto each of them from the code below, 2 to 1 and 32 to 31). The full form needs its
copies split over several decks.
