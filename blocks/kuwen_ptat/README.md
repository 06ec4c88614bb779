# kuwen_ptat

PTAT bias of the gain stage: a delta-VBE/R core (`pnp_05v5` 1:8 in a 3 x 3 common-centroid
array, `res_xhigh_po` w = 0.35 um) with a start-up and two PMOS copies, IOUT (into the amplifier's
IBIAS) and IVCM (into the VCM string). Pins `VDD VSS IOUT IVCM`. I = VT ln 8 / R, about 0.51 uA at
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

## Over the resistor corners

The current follows res_xhigh_po: the kit's low and high R corners (sheet 2000 -/+ 300 ohm/sq)
move IOUT by +18 / -13 %. Over every MOS corner, R/C corner and -20..85 C (`make signoff-full`,
reports/signoff_full.md) IOUT spans 2.08 : 1, against a 0.35..0.75 uA window of 2.14 : 1. The
resistor went from 14 to 15 um to centre the span in the window: 0.357 uA at sf-rhch -20 C to
0.742 uA at fs-rlcl 85 C. What the resistor spread still costs:

- `supply_current` reads 3.09 uA at fs-rlcl 85 C against 3.0 (ten records, every low-R corner at
  85 C). The row's own arithmetic (four branches at the 0.75 uA ceiling make 3.0) leaves nothing
  for the start-up pull-up, about 0.13 uA hot. Tried and dropped: the pull-up's gates on `ng` (the
  core then stayed off at power-up) and on `e1` (IOUT did not settle within 200 us).
- The gain stage's supply current follows IOUT at about 21.5 uA per uA: 15.9 uA at IOUT 0.742 uA
  against its 15 uA row. A window floor of 0.35 uA (the stage's cold, slow speed rows) and that
  ceiling allow 2.0 : 1; a bias from res_xhigh_po gives 2.08 : 1 before mismatch. What would close
  it is a current that does not follow the resistor (a trimmed R, or a MOS-only reference), or a
  stage that draws less per uA of bias. Listed in OPEN.md by the records.
- `output_current_sigma` (mismatch, tt_mm, 300 copies): 4.49 % against 4 (it read 5.2 % at 14 um
  with 30 copies); the process-and-mismatch run (mc_mm) reads 3.86 %.
