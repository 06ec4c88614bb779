# kuwen_tile: the receiver tile, laid out whole

The baseband of the wake-up receiver as one layout (issue 19): the co-simulation chain
`kuwen_agc_chain` (`blocks/kuwen_agc/chain.py`: two `kuwen_pga` each into a 20 pF `cap_mim_m3_1`
hold cap, the `kuwen_ptat` bias and its mirrors, `kuwen_envdet`, `kuwen_compref`, three
`kuwen_comp`) and the AGC/correlator logic `kuwen_agc` as a hard macro (synthesized with Yosys
`read_slang`, placed and routed by OpenROAD-flow-scripts on `sky130_fd_sc_hd`: `kuwen/logic_macro.py`,
`make logic-macro`), placed, routed, filled and signed off.

![kuwen_tile layout, fill hidden](../../reports/kuwen_tile_layout.png)

## Results

`make -C blocks/kuwen_tile layout drc lvs` on this machine, 2026-12-17 (the finished tile: the
logic macro placed, the kit's fill in, tiled as the kit tiles it; DRC and density on the filled
tile, LVS on the drawn one, see LVS below):

| row | value | our limit | brief | result |
|---|---|---|---|---|
| Magic drc(full) errors | 0 | 0 | (zero errors on the kit's full decks) | pass |
| KLayout sky130A_mr.drc (feol, beol) errors | 0 | 0 | | pass |
| LVS, whole tile (chain + macro), pins and sizes | match uniquely | match | | pass |
| density FOM / li / m1 / m2 / m3 / m4 / m5 (Magic's density style; KLayout the same to 3 decimals) | 0.480 / 0.548 / 0.517 / 0.540 / 0.506 / 0.507 / 0.551 | kit window (33-57 %, 35-60 %, m5 45-76 %) | | pass |
| tile area (bounding box, fill included) | 0.9525 mm2 (1148.85 x 829.08 um) | <= 1.0 mm2 | - | pass |
| tile / sum of its cells | 1.694 | <= 1.5 | - | **FAIL** |
| tile power from VDD (make cosim-tile, tt 27 C; DVDD not measured) | 44.77 uW | <= 1.0 uW (the brief's) | sub-microwatt receiver (its blocks: amplifier 12 uA, detector + comparators 1 uA) | **FAIL** |

Area per cell (each instance's own bounding box, `build/results/layout_figures_kuwen_tile.json`):

| cell | instances | mm2 each | mm2 in the tile |
|---|---|---|---|
| `kuwen_pga` (stage, with its amplifier, bank, PTAT, VCM string) | 2 | 0.2278 | 0.4556 |
| `kuwen_cl20p` (20 pF hold cap) | 2 | 0.0125 | 0.0249 |
| `kuwen_envdet` | 1 | 0.0173 | 0.0173 |
| `kuwen_compref` | 1 | 0.0164 | 0.0164 |
| `kuwen_agc` (logic macro, 154 x 95.6 um die) | 1 | 0.0140 | 0.0140 |
| `kuwen_ptat` | 1 | 0.0119 | 0.0119 |
| `kuwen_comp` | 3 | 0.0057 | 0.0171 |
| `kuwen_agc_bias` | 1 | 0.0050 | 0.0050 |
| **sum of the cells** | | | **0.5622** |
| **tile** | | | **0.9525** (1.69 x) |

Where the area goes: the two gain stages are 81 % of the cells, and each is mostly its own routing
channels (its README: "a compact floor plan" is open). The tile adds its trunk column (one 0.9 um pitch per net that leaves a
channel, 2 um supplies), the channels, and one row for the logic: the logic row is as wide as the tile but holds a
154 um macro. Rows 2 (1086 um) and the stage rows (967 um) set the width. A compact plan would put
the logic beside the comparators in row 2 and fold row 2 (the failing row says so).

## Floor plan

Bottom to top, each row's pins facing the routing channel above it:

| row | cells | why there |
|---|---|---|
| 0 | `xs1` (stage 1), `xch1` (OUT1's 20 pF hold cap) | the most sensitive input farthest from the logic |
| 1 | `xs2` (stage 2), `xch2` (OUT2's hold cap) | |
| 2 | `xsl xhi xlo` (comparators), `xdet`, `xref`, `xbias`, `xptat` | the clocked cells at the left, under the logic: CLK, SLICE, HI, LO stay short |
| 3 | empty: the logic's own channel | no analog pin rises into it; the logic's nets reach the analog only through the trunk column |
| 4 | `xlogic` (`kuwen_agc`, upside down: its pins face the channel below) in a p-tap ring on DVSS | |

- **Hold caps** at the right end of the stage rows: bottom plates (VSS) face the row below, top
  plates are the outputs they load; no sensitive net runs under them.
- **Routing** (`layout.py`): each pin leaves its cell on a metal4 stub to one metal3 track per net
  in its channel; nets that leave a channel run to one metal4 trunk per net in the trunk column left
  of the rows. One direction per metal, one track per net and channel: clean by construction, and
  a check refuses two stubs of different nets closer than the metal4 spacing.
- **Sensitive nets away from clock and gain bits**: trunks left to right are the logic's nets (gain
  bits, CLK, RST, decisions, the logic's pins), then VSS and VDD (2 um wide: a shield between the
  groups), then the analog nets; in a channel the analog tracks lie lowest, the supplies next, the
  logic's tracks on top. A gain bit or the clock never runs beside VIN, OUT1, OUT2, the references
  or the bias currents; they cross only at right angles, on the other metal. The summing nodes and
  the filtered VCM stay inside `kuwen_pga` (no tile route touches them).
- **Supplies**: VDD/VSS serve every analog cell; the logic keeps DVDD/DVSS (its macro's metal4
  stripes) to the tile's own pins. The logic's substrate is marked with the kit's SUBCUT layer
  (Magic `isosub`, GDS 81/53) under its guard ring: extraction then sees the logic's taps and the
  ring on DVSS and the analog taps on VSS, so LVS can tell the two grounds apart (a short between
  them fails it: planted fault). In silicon both are one p-substrate, joined through its
  resistance; the ring takes the logic's substrate current into DVSS first.
- **Fill** as the kit does it (`kuwen/layout/fill.py`): Magic's `wafflefill(tiled)` output style
  of the kit's tech file, driven the way `libs.tech/magic/generate_fill.py` drives it: the drawn
  tile cut into tiles of at most 700 x 700 um (here four equal ones, 574 x 415 um), each flattened
  with 1.6 um around it and its fill written to a GDS of its own (the style keeps fill 3 um inside
  each tile's edge), the tiles shared by two Magic processes side by side. KLayout joins the tile
  files into one cell `kuwen_tile_fill`, which is added to Magic's own stream of the drawn tile and
  placed at (0, 0) (every record Magic wrote is kept: `kuwen/layout/gds.py stream_edit`), as the
  kit joins its fill cells to the top cell without reading them back into Magic. The fill depends
  only on the drawn tile: it is kept under the digest of the unfilled GDS (date stamps zeroed) and
  reused while that is unchanged (`make faults` makes it, `tests/test_tile.py` reuses it).
- **Density** (`kuwen/layout/gds_density.py`): the covered fraction of the tile's bounding box per
  layer, drawn and fill merged, by KLayout on the layers of the kit's KLayout density deck
  (`libs.tech/klayout/drc/met_min_ca_density.lydrc`); against the kit's whole-chip window
  (`libs.tech/magic/check_density.py`). On the same GDS it equals Magic's `density` style (the
  kit's `check_density.py`) to 1e-8 on every layer (fom 0.4937261879 against 0.4937261939, m2
  0.5255294953 against 0.5255295038, on the single-pass fill of 2026-12-16) in 22 s against 2 min; `make drc` takes
  both and keeps Magic's. The kit checks 700 um windows; the tile, about one window, is checked
  whole.
- Each child is built by its own block's generator and read from the GDS its own flow checked; the
  floor plan reads every child's size and pins back from its layout, so a child that grows moves
  its neighbours. The logic macro is read read-only (its kit cells written back unchanged).

## LVS

`lvs_compare`: netgen with the kit's setup, the tile's Magic extraction against the kit's
`sky130_fd_sc_hd` SPICE, the macro's powered Verilog netlist, every analog cell's own LVS netlist
and the top cell as structural Verilog (`top_verilog`: the chain's instances and nets read from
`kuwen_agc_chain`, its stages flattened, each hold cap's 16 MiM units one `kuwen_cl20p`; the
macro joined by name). Pins and sizes; "Circuits match uniquely" with no property error.
LVS (CI and `make lvs`) reads the drawn tile as Magic wrote it (`kuwen_tile_nofill.gds`): the fill
is wired to nothing, and both DRC decks check its spacing to every drawn shape on the filled tile
(KLayout on 2026-12-17: no fill shape of li, metal1-4 touches a drawn shape of its layer). Magic
reading the filled stream (KLayout's or the spliced one) turns 25 of the tile's metal3 track labels
into extra ports (`port last` 64 instead of 39; with the single-pass fill written back by Magic,
39): the LEF (`kuwen/views/lef.py`) is written from the drawn tile for the same reason. Its
obstructions on li1, met1, met2 and met5 therefore cover the drawn shapes' extent only
(li1 -2.0 .. 1084.8 um in x); the fill reaches -60.6 .. 1085.2 um: a router must treat the whole
macro as blocked (met3 and met4 already are). Open: write the fill's extent into the LEF.

## Planted faults (`make faults`)

Each an edit of a copy of the built tile's GDS in `build/faults/` (`faults.py`; the tile is built
once with its fill, not rebuilt per fault): the two LVS faults edit Magic's own stream of the drawn
tile (`kuwen/layout/gds.py stream_edit`: elements removed or added in the top structure, every other
record kept), the fill fault the filled tile.

| fault | check | caught (2026-12-17) |
|---|---|---|
| stage 2's G5 via3 cuts removed: the gain bit opened between the logic and the stage | LVS | yes: net G2_5 reaches only `kuwen_agc/g2[5]`, `xs2/G5` floats |
| a metal3 bar and two via3 cuts from the DVSS trunk to the VSS trunk: analog and digital grounds shorted | LVS | yes: `kuwen_agc/DVSS` on net VSS, pin matching fails |
| every metal2 fill shape (41/28) erased from `kuwen_tile_fill` | density | yes: metal2 0.0058 against 0.35 |

## Tests and time

`tests/test_tile.py` (3 tests: the tile built with the macro and fill; both DRC decks zero and every
layer inside the density window; LVS of the whole tile, each cell the number of times the chain
holds it; the three faults listed for `make faults`), CI form:

- Magic drc(full) on the drawn tile without its fill (35 s), the kit's KLayout deck (37 s) and the
  density window on the tile with its fill, the two decks side by side (`kuwen/layout/drc.py`);
  LVS on the drawn tile; the fill reused from `make faults`'s run (same drawn tile, same digest).
- **The full form is `make -C blocks/kuwen_tile drc lvs`**: Magic drc(full) on the filled tile
  (about 5 CPU-minutes), KLayout on the filled tile, the density by KLayout and by Magic's density
  style, both inside the window. CI does not run Magic on the fill; the KLayout deck checks the
  fill against every drawn layer there.

Measured under `taskset -c 0,1` on this machine at a load of about 20 (2026-12-17):

| | before | after |
|---|---|---|
| `tests/test_tile.py` | 887 s | 135 s and 211 s (two runs; fill from the cache) |
| the tile's 3 faults (`python -m kuwen.faults --block kuwen_tile`, on a tree without the fill cache: includes the tile's build and its fill) | about 8 min | 244 s (fill 2 x 2 tiles in two Magic processes about 100 s, children 48 s, 2 LVS, 1 density) |
| the tile's share of CI | about 23 min | about 6.3 to 7.6 min |

## Not done

- **Co-simulation of the extracted tile**: `make cosim-tile` (blocks/kuwen_agc/README.md, "On the
  extracted tile"): this tile's analog part extracted flat with R, C and coupling (`layout.py
  pex_analog`, 22 086 R, 18 111 C), the routed logic in d_cosim through Icarus, the range benches at
  2 and 200 mVpp and the wrong code, tt 27 C (2026-12-17: 2 mVpp +0.32 dB, wake; 200 mVpp +0.01 dB,
  settled 12 bits, wake; wrong code no wake; VDD 44.8 uW; 1441 s wall, 4214 s CPU).
  Not run: ss 85 / ff -20 C, the middle levels, the noise bench (its `.noise` deck needs the
  schematic's `kuwen_agc_stages`, which the flat tile does not hold). Not in `make test`.
- **The extracted tile's operating point** (`layout.py pex_op`, run by `make pex`; tt 27 C, 1.8 V,
  VIN 0.9 V, gain bits, CLK, RST low), extracted against schematic (2026-12-17): OUT2 0.9045 /
  0.9040 V, DET 0.9055 / 0.9051 V, REF 0.9058 / 0.9039 V, supply current 26.43 / 26.42 uA.
  In the flat extraction without the macro Magic joins DVSS to VSS through the substrate ("Ports
  DVSS and VSS are electrically shorted"; LVS of the hierarchical tile keeps them apart): the
  wrapper puts DVSS on VSS, and extresist leaves VDD, VSS, DVDD, DVSS single nodes. Note: in that
  netlist the macro's `clk` pin and the comparators' `CLK` are one node to ngspice (case); pex_op
  holds both at 0 V, so its figures stand, but any transient on `kuwen_agc_chain_tile.rcx.spice`
  needs kuwen_agc's case-safe copy (`chain.case_safe`).
- **Tile power**: row `power_vdd` (bench `cosim_figures`, written by `make cosim-tile`): VDD only.
  The logic runs as events in d_cosim and draws no current there: DVDD is not measured
  (OpenROAD's estimate for the macro at 32 kHz with its default activity, `macro.json`
  `power_w_flow_estimate`, is 0.50 uW: an estimate, not a measurement).
- The gain-bit fault is caught by LVS only; the issue also asks the range check to catch it (needs
  the extracted co-simulation).
- The tile's area against its cells (1.69, row limit 1.5): fails.
- The kit checks density over 700 um windows of a chip; the tile (1149 x 829 um) is checked whole.

## Files

`layout.py` (floor plan, router, fill, LVS reference), `bias_layout.py` (`kuwen_agc_bias`, the
chain's bias mirrors, from the chain's own netlist), `spec.yaml`, `faults.py`, `Makefile`;
`make -C blocks/kuwen_tile layout drc lvs check faults` (after `make logic-macro`).
