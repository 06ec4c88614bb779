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

The full form of the `step` and `gain_change` benches (all 63 codes, 67 code changes) runs split
over several decks per case, 8 copies a deck (8 step decks and 9 gain-change decks; `benches.PART`,
`kuwen.block.Bench.parts`), in parallel: one deck of all 63 codes ran past the runner's 15-minute
limit. The CI form is unchanged (one deck of 7 codes, one of 8 changes).

The settling after a gain change (issue 14): a bank group leaving VIN puts its bottom plate's charge
(its MiM, and in the layout about 0.4 pF of bus per group, bank routing included) onto the idle
plates' VCM, which dips 60-80 mV in the 5 ns edge; the idle plates (62 units at code 1) carry the dip
to the output Cidle / Cf = 31 times larger and the output waits for the VCM buffer. The buffer's
tail is 4 units (2 uA at 27 C, was 2 units): the change onto code 1 went from 12.1 to 8.4 us at
ss-rhch -20 C (schematic) and from 12.4 to 7.2 us extracted with coupling at tt 27 C. What did not
help: a MiM decap on that node (2 pF: 12.5 us; it stores the charge and returns it over
(Cd + Cidle) / gm), a smaller Cm (0.73 pF: the loop's margin fell to 54.7 deg at ss 85 C and the
change rang), and break-before-make switching of the bank (self-timed NOR pairs; no change: the dip
is the plates' own charge, not an overlap of the two switches).
