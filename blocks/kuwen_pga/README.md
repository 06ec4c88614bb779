# kuwen_pga

The gain stage: `kuwen_amp` in inverting capacitive feedback, Cf = 2 Cu and a 5-bit binary input
bank (gain n/2 for code n = 1..31), pseudo-resistor DC feedback, a VCM of a PTAT copy through
`res_xhigh_po` over a `pnp_05v5` diode, biased by `kuwen_ptat`. Pins `VDD VSS VIN OUT G0..G4`.

| file | what it is |
|---|---|
| `spec.yaml` | every figure with the brief's beside ours and the reason |
| `params.yaml` | unit capacitor, Cf, pseudo-resistors, VCM string, switches |
| `generator.py` | Hdl21 module; instantiates `kuwen_amp` and `kuwen_ptat` |
| `benches.py` | decks `ac` (gain per code, band, PSRR+), `noise`, `step`, `thd`, and the Monte Carlo at codes 1, 16, 31 |
| `layout.py` | the whole stage: its own MOS rows, the children placed and routed |
| `bank_layout.py`, `vcm_layout.py` | the common-centroid bank with Cf, and the VCM string |
| `partial.py` | the stage with only amplifier and bank extracted (used by the bank's layout fault) |
| `faults.py` | the 16x group cut (schematic) and opened (layout, extracted), bank DRC and LVS faults |
| `report.py` | the report's own sections and plots |

`make -C blocks/kuwen_pga check`, `check-full`, `layout`, `drc`, `lvs`, `pex`, `postlayout`,
`faults`, `datasheet`.
