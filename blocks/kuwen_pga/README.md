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

Results with the 2 uA buffer (2026-12-16). `make -C blocks/kuwen_pga check` (tt 27, ss 85, ff -20,
ss-rhch -20 C, 30 copies per code): 59 of 59 records pass; settling_gain_change 4.9 / 7.0 / 5.6 /
8.4 us, settling_1pct 7.2 / 6.9 / 7.6 / 9.5 us, supply 12.9 / 15.5 / 10.8 / 8.9 uA, loop phase margin
64.1 deg worst (62.1 deg in the Monte Carlo). Cold R/C corners (schematic, settling rows only):
the worst gain change is fs-rhch -20 C, 9.4 us; settling_1pct 9.5 us at sf-rhch -20 C.
Extracted with coupling (view rcx, settling rows): tt 27 C 7.2 us after a gain change, 7.7 us
after a step; **ss-rhch -20 C fails both: 12.3 us (the change onto code 1) and 10.2 us (a step at
code 63, where no idle plate is involved)**. There the loop itself is the limit: the PTAT current is
at its floor (high resistance, cold), the MiM 14 % high, and the extraction adds about 0.46 pF from
the summing node to substrate (Magic; KLayout-PEX reads the bank's nets 1.4-2.4x lower) and about
0.4 pF per bank bus. ss 85 C and ff -20 C were not run extracted this time (schematic margins 3.0 and
4.4 us). What would close it: a bias that does not fall with res_xhigh_po (issue 15), a class-AB VCM
buffer (its large-signal current, not its quiescent one, restores the dip), less bus capacitance on
the bank's bottom plates.
