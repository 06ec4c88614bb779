# kuwen_ptat

PTAT bias of the gain stage: a delta-VBE/R core (`pnp_05v5` 1:8 in a 3 x 3 common-centroid
array, `res_xhigh_po` w = 0.35 um) with a start-up and two PMOS copies, IOUT (into the amplifier's
IBIAS) and IVCM (into the VCM string). Pins `VDD VSS IOUT IVCM`. I = VT ln 8 / R, about 0.55 uA at
27 C.

| file | what it is |
|---|---|
| `spec.yaml` | output current, temperature ratio, supply sensitivity, supply current, start-up, mismatch |
| `params.yaml` | sizes; the reasons for the core devices' sizes are written there |
| `generator.py` | Hdl21 module |
| `benches.py` | decks `dc` (operating point, VDD and temperature sweeps), `startup` (supply ramp, no guess), Monte Carlo |
| `characterise.py` | `make bias`: both model libraries, every corner, the extractor's resistor name (`reports/kuwen_ptat.md`) |
| `layout.py` | MOS rows, the pnp array and the resistor from the kit's generators |
| `faults.py` | resistor drawn 2 um longer (round trip), Q1 shorted to Q2 (LVS) |

`make -C blocks/kuwen_ptat check`, `check-full`, `layout`, `drc`, `lvs`, `pex`, `postlayout`,
`faults`, `datasheet`.
