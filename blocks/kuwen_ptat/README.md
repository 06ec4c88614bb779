# kuwen_ptat

PTAT bias of the gain stage: a delta-VBE/R core (`pnp_05v5` 1:8 in a 3 x 3 common-centroid
array, `res_xhigh_po` 0.35 x 45.2 um) with a start-up and two PMOS copies of three units each, IOUT
(into the amplifier's IBIAS) and IVCM (into the VCM string). Pins `VDD VSS IOUT IVCM`. The core runs
at Ic = VT ln 8 / R, about 0.17 uA at 27 C, and IOUT = IVCM = 3 Ic, about 0.51 uA.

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

## Sizing (issue 15)

Two rows failed with the 1 : 1 core (0.35 x 15 um, MP 8/8 and MN 16/4 lvt, copies 1 : 1):
`supply_current` 3.094 uA at fs-rlcl 85 C against 3.0, and `output_current_sigma` 4.49 % (300
copies; 5.24 % of CI's 30) against 4; and through the bias the gain stage's supply current, 17.42 uA
at ff-rlcl 85 C against its 16.5.

**Supply.** A delta-VBE/R current follows res_xhigh_po: the kit's low-R corner (sheet -15 %) raises
it 18 %, and the hottest, lowest-R case sits at the window's 0.75 uA ceiling by design (the window's
floor, 0.35 uA at high R and -20 C, is what the stage's speed rows need). The cell drew 4 IOUT (two
core branches, two copies) plus the start-up pull-up. The core now runs at a third of IOUT (R three
times as long, 45.2 um) and each copy is three units of the core's device: 2 x IOUT/3 + 2 IOUT =
2.67 IOUT. At ff-rlcl 85 C the cell draws 2.1 uA (limit 3.0) and the gain stage 16.26 uA (limit 16.5;
17.42 with the 1 : 1 core). A quarter core (2.5 IOUT, gain stage 16.14 uA) started too slowly (below).
A trim would take the resistor's spread out of IOUT itself (below); the lean core meets both supply
rows without one.

**Mismatch** (hand analysis with the kit's Pelgrom coefficients, sigma of one device: nfet_01v8_lvt
VT 5.46 mV um, pfet_01v8_lvt VT 10.9 mV um, res_xhigh_po 4.64 % um, all over sqrt(W L); pnp_05v5
IS 1.66 % per unit; `libs.tech/combined/continuous/models_global.spice`):

| source | how it reaches IOUT | 1 : 1 core | this core |
|---|---|---|---|
| resistor | dI/I = -dR/R | 0.35 x 15 um: 2.0 % | 0.35 x 45.2 um: 1.2 % |
| NMOS pair MN1/MN2 | offset adds to delta-VBE: dVos / (VT ln 8 = 53.8 mV) | 16 x 4 um: 0.96 mV, 1.8 % | 24 x 6 um: 0.64 mV, 1.2 % |
| pnp Q1 : Q2 | VT dIS/IS over VT ln 8 | 0.85 % | 0.85 % |
| PMOS: copy MP3 against diode MP2, and the core's MP1 : MP2 ratio (divided by ln 8) | (gm/I) dVT | 1 unit : 1 unit, 64 um2 each: gm/I x 2.1 mV | 1 : 3 units of 3.5 x 20 um: gm/I x 1.75 mV |

The PMOS term dominated (about 3.3 % of the 4.3 % that 100 copies read with the 1 : 1 sizes; area
x4 of the PMOS alone brought 4.3 % to 3.2 %, of the NMOS alone to 4.2 %). A lower core current
puts the 1 : 1 core's PMOS units into deep weak inversion (gm/I near 1/(n VT), about 30 /V: 4.7 % at
8/8 with a quarter core), so the PMOS unit is long and narrow, 3.5 x 20 um at the lvt bins' longest
L: moderate inversion. Its W/L is bounded from below by MN2's headroom: MN2's drain sits a VSG under
VDD, and at W/L 0.1 (2 x 20 um) MN2 left saturation at 1.71 V at sf -20 C (supply sensitivity
60 %/V at sf-rlcl -20 C against 30; 26 %/V at 3.5 x 20 um). A regular-VT pfet has half the lvt's
VT mismatch, but its VSG left MN2 no headroom at all (IOUT 0.05 uA at -20 C). Measured (tt_mm): CI's
30 copies (seeds 1-3, an unlucky draw: they read 3.94 % where the 70 others read 2.95 % in a trial)
3.60 %; the full 300 in reports/signoff_full.md.

**Start-up.** The settling after the start-up kick goes as C_pg / gm(MP2): a fraction of the core
current on the same gate area is slower. With a quarter core, 4 x 16 um PMOS units (3.5 % sigma)
took 21 us at fs-rhch -20 C, 2 x 20 um units 17.8 us in the schematic and 20.5 us extracted (ss-rhch
-20 C). The third core with 2 x 20 um units and an IVCM copy of smaller units (0.72 x 8 um, W/L 0.09
against the core's 0.1 to take out the 10 % that channel-length modulation adds at 0.9 V; its
mismatch moves only VCM) started in 15.2 us, 17.3 us extracted (ss-rhch -20 C); the 3.5 x 20 um
units that the supply sensitivity needs (and an IVCM unit of 1.26 x 8 um) in 17.9 us extracted at
ss-rhch -20 C against 20 (it was 10 us with the 1 : 1 core). The start-up bench ramps the
sinks with the supply: held at 0.65 and 0.9 V from VDD = 0 they forward-biased the copies' drains
into the unpowered n-well, and the extracted cell's transient stopped at 7 ns.

**Cost.** The cell is 184 x 112 um (was 149 x 79): the 20 um PMOS units and the 45.2 um resistor.
The gain stage's layout places it by its bounding box and grew with it (its LEF in views/).

## Trim (not built)

What would take the resistor's +-15 % out of IOUT: R as a fixed part and three binary segments
(about 4.4 % of R each), each shorted by an nfet (W 4 um, on-resistance about 250 ohm, under 7 % of the
smallest segment) whose gate is a trim bit. At wafer test, at 27 C, IOUT is measured into a 0.65 V
sink and the code that brings it nearest 0.51 uA is stored; the benches would apply the code each R
corner needs (code = round((Rsheet/Rnom - 0.87) / 0.044)). IOUT would then span about 1.55 : 1
(temperature and MOS) instead of 2.06 : 1. It needs three pins on the PTAT (T0..T2), passed through
the gain stage (three pins more on `kuwen_pga`, or tied there to a code) and stored in the tile's
logic; not built, since the lean core meets every row without it.

## Over the resistor corners

The current follows res_xhigh_po: the kit's low and high R corners (sheet 2000 -/+ 300 ohm/sq)
move IOUT by +18 / -13 %. Over every MOS corner, R/C corner and -20..85 C (`make signoff-full`,
reports/signoff_full.md) IOUT spans about 2.06 : 1, against a 0.35..0.75 uA window of 2.14 : 1:
0.356 uA at sf-rhch -20 C to 0.734 uA at fs-rlcl 85 C (the resistor sets both ends: at 44.5 um the top
read 0.745 uA and the gain stage drew 16.51 uA at ff-rlcl 85 C against 16.5).
