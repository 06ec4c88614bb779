# kuwen_comp

The receiver's dynamic comparators (issue 16): a clocked StrongARM with a PMOS input pair, two
skewed buffer inverters, a NAND SR latch and an output inverter (cell `kuwen_comp`, pins
`VDD VSS CLK INP INN OUT`), and the thresholds they compare against (cell `kuwen_compref`, pins
`VDD VSS IREF REF VTH VTL VTM`). OUT is 1 when INP > INN at CLK's rising edge and holds, rail to
rail, until the next rising edge: a digital input as it is.

**How the tile uses it.** Three `kuwen_comp` clocked together at 16 kHz by the digital block, and
one `kuwen_compref` on the detector's REF (kuwen_envdet):

| instance | INP | INN | OUT means |
|---|---|---|---|
| XSLICE | the stage's output (kuwen_envdet VIN) | VTM = REF + 0.2476 V (tap 10 of 24) | the data bit |
| XHI | kuwen_envdet OUT | VTH = REF + 0.594 V (tap 24) | 1: step above the window's upper threshold |
| XLO | kuwen_envdet OUT | VTL = REF + 0.421 V (tap 17) | 0: step below the window's lower threshold |

**Burst contract (2026-12-16).** kuwen_envdet's OUT - REF is now the step A of the ones above the
zeros (the zeros sit at REF, the baseline of a frame after silence), not Vpp / 2. The thresholds
doubled and the slicer moved from REF to the data's mid-level, REF + A / 2: one string of 24 equal
units on the buffered REF (net vtb), taps at 10 (VTM), 17 (VTL) and 24 (VTH). Before: four units,
VTL at 3 (REF + 0.2165 V), VTH at 4 (REF + 0.2887 V), the slicer on the buffer's output VTM = REF.
The pins are unchanged; VTM now means the slicer's level, not REF buffered.

`kuwen_compref` takes two PTAT copies from the tile's `kuwen_ptat`: IREF (about 55 nA at 27 C, a
W 0.8 / L 8 copy of its 8 / 8 mirror) into IREF, and twice that (W 1.6 / L 8) into VTH, the
string's top. Why the references are a cell of this block and not of the tile: they are the
comparators' thresholds, their accuracy is part of the comparators' window budget, and their
benches and Monte Carlo run with the comparator's.

**Pins for the tile.** Both cells: every pin on **metal4 at the cell's top edge**, the top end of
its trunk (0.4 um wide, 0.9 um pitch) in the trunk column right of the MOS rows (the ports of the
written `.mag`, read back by `kuwen.layout.magic.cell_info`):

- `kuwen_comp`, 69.1 x 53.4 um (0.0037 mm2, the area row; 68.4 x 83.5 um before the mirrored
  layout): pins' left edges at x = 55.9 (CLK), 56.8 (INN), 57.7 (INP), 58.6 (OUT), 59.5 (VDD),
  60.4 (VSS) um, top edge y = 53.3 um.
- `kuwen_compref`, 0.0163 mm2 (the 24 units of 34.7 um side by side right of the trunks; read the
  pins' positions from the written cell with `kuwen.layout.magic.cell_info("kuwen_compref")`,
  they moved with the string).

| file | what it is |
|---|---|
| `spec.yaml` | decision time, metastability, regeneration, common-mode range, kickback, energy and current, OUT's levels, offset and hysteresis, thresholds, slicer level, REF's current, the references' current, Monte Carlo offset, threshold spread and window error, area |
| `params.yaml` | sizes, each with its reason; the reference string |
| `generator.py` | Hdl21 modules `kuwen_comp` and `kuwen_compref` (one netlist file) |
| `benches.py` | decks `tran` (decisions, metastability, kickback, energy, common-mode range) and `offset` (tracking loop, staircase, the reference cell at its operating point), and the Monte Carlo |
| `layout.py`, `compref_layout.py` | the two cells: MOS rows (kuwen/layout/rows.py), the string from the kit's res_xhigh_po generator |
| `faults.py` | input pair unequal (offset row), MINN's gate opened in the layout (LVS) |

`make -C blocks/kuwen_comp check`, `check-full`, `layout`, `drc`, `lvs`, `pex`, `postlayout`,
`faults`, `datasheet`.

## Hand analysis: which comparator

The comparator decides at 16 kHz (a 31 us half clock for ns of work), on inputs that are the
detector's capacitive nodes (OUT held on 6 pF by a peak detector's one-way charger, REF on 4 pF
behind a pseudo-resistor of about 1e12 ohm), within a current budget of tens of nA.

1. **StrongARM, not double-tail.** Speed is no constraint, so the double-tail's advantages (a
   separate latch current, low-voltage operation) buy nothing, and it needs both clock phases into
   two stages and twice the clocked nodes. The StrongARM draws no static current (after the
   decision one side is at each rail), needs one clock (CLKB from one inverter), and its offset is
   set by one pair. Its weakness, kickback, is handled by the pair's type (3).
2. **Output held for the whole period.** The StrongARM's outputs return to VSS every reset; a NAND
   SR latch holds the decision. Directly driven from DN and DP, the latch's gates load them with a
   capacitance that depends on the held state (the series device's source floats or not), and the
   comparator remembered: it alternated its decisions on a staircase, more than 1 mV of memory.
   Two inverters between them, switching high (strong PMOS, weak NMOS), stay still while DN and DP
   rise together and so present the same load every clock: hysteresis 0.00-0.04 mV (one 40 uV
   step of the staircase) at every corner.
3. **PMOS input pair: kickback that cannot ratchet.** A pair that conducts holds channel charge;
   its gates give it up while the pair conducts (at and after the decision) and take it back at
   reset. With an NMOS pair the inputs are pulled down during evaluation: on the detector's OUT,
   whose charger restores any droop below VIN's peak while a one-bit lasts, that charge would be
   added every clock and returned at reset as an overshoot, a ratchet of the whole kick (the kick
   measured here, up to 47 mV on 4 pF, is up to 31 mV on 6 pF: 15 % of the lower threshold). A
   PMOS pair pushes the inputs up instead; the charger never acts on a node above VIN, and a
   capacitive node returns exactly at reset: the residual per clock is under 0.5 uV (the
   kickback_residual row), the excursion 8-47 mV on 4 pF over the corners (kickback_peak, worst
   fs 85 C). On a resistive node the excursion would shift the mean by about
   half of it; so no comparator input sits on REF: the slicer and the window comparators see VTM,
   VTH and VTL, driven by the buffer and the string, and REF sees only the buffer's gate.
4. **Sizes.** The pair (pfet_01v8_lvt, 64 um^2) sets the offset: Monte Carlo sigma 3.9 mV at
   4 / 4, 2.4 mV at 8 / 8, 1.75 mV at 12 / 12 (ten copies each); a 4x latch or 4x reset switches
   moved it little. The standard-VT pfet matches better (1.7 mV at 8 / 8) but barely conducts at
   0.9 V common mode. At 8 / 8 the full corners showed the common-mode range ending at 1.1-1.2 V
   (sf and ss at -20 C: 0.5 V of VSG left at 1.3 V); the same area drawn 40 / 1.6 um conducts
   five times more and reaches 1.3 V there, and kicks less (8-12 mV against 25 mV at -20 C).
   The latch devices are short (1 / 0.2 um): with 2 / 1 um ones the latch's
   gate-source capacitance coupled the faster drain into the opposite output and the comparator
   decided inverted below 10 mV. 0.2 um, not 0.15 um, because the row placer needs 0.48 um between
   a device's source and drain risers.
5. **Simulation tolerance.** With ngspice's default reltol (1e-3) and with 1e-4 the simulator's own
   error decided +-1 mV the wrong way and showed a millivolt of "memory"; at 1e-5 and 1e-6 every
   input decides right, so the benches run at 1e-5. Below 10 uV of overdrive the simulator, not the
   circuit, decides: the metastability ladder stops at 10 uV, and the regeneration time constant
   (at most 0.44 ns over the corners) gives the rest: a half clock holds 7e4 time constants.
6. **Layout symmetry.** The StrongARM decides on the difference of its two sides' charging: 0.22 fF
   more on one drain gave 1 mV of offset. With wire-to-wire coupling in the extraction, the first
   layout (every row in schematic order, the pair as two 40 um fingers beside the tail) left the
   x side 2.1 fF heavier to VSS than y: the extracted comparator's offset read -2.22 mV at tt 27 C
   and it decided one way at 1 mV (taking 2.13 fF off x in that netlist alone moved it to -0.31 mV).
   The layout is now drawn mirror-symmetric (layout.py, kuwen/layout/rows.py):
   - every row is two halves about one centre line, the x / dn / sn / q side left and its twin
     right, the right half's devices drawn mirrored (Magic `sideways`); the singles (clock and
     output inverters) at the rows' two ends, equal devices;
   - the input pair is four units a side in common centroid about the tail switch (each half, from
     the tail out: A B B A), with a dummy at each end (every terminal on VDD; LVS sees them through
     `schematic_netlist`);
   - each differential pair of nets (x/y, dn/dp, sn/rn, q/qb, INP/INN) runs on two neighbouring
     tracks of equal span in every channel, every track spans its mirror image about the row's
     centre (a riser and its mirror image cross the same tracks), and the pairs' trunks stand
     side by side;
   - the upper of two neighbouring tracks extracts a little heavier (swapping the pairs' order
     swapped the sign: about 0.15 fF to VSS a channel), so the order alternates from channel to
     channel.

   Extracted (Magic, coupling on), the twins now differ by 0.13 fF (x/y), 0.16 fF (dn/dp), 0.24 fF
   (sn/rn) and 0.30 fF (INP/INN, a gate) to VSS, and every coupling between named nets is equal to
   its mirror's within 0.02 fF but sn/rn-ns/nr (0.25 fF, the latch's internal nodes). The extracted
   comparator's offset is -0.07 mV at tt 27 C (hysteresis 0), and the cell shrank from 0.0057 to
   0.0037 mm2 (the pair's four 10 um units in place of two 40 um fingers).
7. **Offset against kickback (fails).** Monte Carlo, tt_mm, 20 copies (seeds 1-2), input-referred:

   | pair (pfet_01v8_lvt) | latch PMOS | offset sigma |
   |---|---|---|
   | 40 / 1.6 um (64 um^2) | 1 / 0.2 | 2.45 mV |
   | 80 / 1.6 (128 um^2) | 1 / 0.2 | 2.01 mV |
   | 40 / 3.2 (128 um^2) | 1 / 0.2 | 1.95 mV |
   | 40 / 3.2 | 1 / 0.5 | 1.78 mV |
   | 4 x 10 / 1.6 a side (64 um^2, as drawn) | 1 / 0.5 | 2.31 mV |
   | 4 x 10 / 1.6 a side | 1 / 0.5, latch NMOS 1 / 0.5 | 2.33 mV |

   With the pair's term falling as 1 / sqrt(area) (Pelgrom), the first and third lines give the
   pair about 2.1 mV at 64 um^2 and the rest (the 1 / 0.2 um latch devices, whose threshold
   mismatch the pair's integration gain of about |VT,p| / (n UT), some 14, divides) about 1.3 mV.
   A longer latch PMOS (L 0.5 um) took 6 % off the sigma but its higher |VT| moved the common-mode
   range's top at ss 85 C from 1.6 to 1.5 V, so it stays at 1 / 0.2 um.
   1.5 mV therefore needs the pair at several times its area, and the pair's area is what the
   kickback row bounds: the pair's channel charge, formed when the tail rises from VIN + |VT| to
   VDD, is what kicks the inputs, in proportion to the gate area. At 64 um^2 the kick is 47.2 mV
   of the 50 mV limit at fs 85 C; at 128 um^2 (4 x 10 / 3.2 um a side, latch PMOS 1 / 0.5) it was
   85.9 mV at fs 85 C, and the energy (2321 fJ against 2000) and supply current (20.6 nA against
   20) failed with it. The row stays failing (OPEN). What would meet it without the kick: NMOS
   source followers in front of the pair (the detector then sees only their gates, the pair can
   grow, and the followers' level shift of about 0.5 V also lifts the common-mode range's top,
   below; they cost a static current inside the 20 nA a comparator and add their own VGS mismatch,
   so they need area too), or a preamplifier, or charge-cancelling dummies clocked from CLKB (their
   channel charge comes from the clock: about 1 pJ a clock at two thirds of the pair's area, which
   the energy row, 1.40 of 2 pJ at fs 85 C, does not hold).

## The window budget and the references

The AGC holds 0.5 Vpp +-2 dB at the stage's output, seen as OUT - REF = k A with k = 1 (kuwen_envdet
burst contract, A the step): 0.397 / 0.500 / 0.629 V. The thresholds sit inside at -1.5 dB and
+1.5 dB: VTL - REF = 0.421 V and VTH - REF = 0.594 V. Two conditions fix them:

- **No hunting**: the window must be wider than the AGC ladder's largest step (2.92 dB,
  blocks/kuwen_agc README, kuwen/gain_plan.py), or a constant input can sit between two entries
  with neither inside it. 24 : 17 units is 2.99 dB (a count of equal units, so it does not move
  with I, Ru or temperature).
- **Budget**: the 0.5 dB from each threshold to the brief's edge holds the errors issue 16 gives
  about 0.5 dB for: the detector 0.25 dB (its spec), the gain steps 0.09 dB (kuwen_pga), and this
  block's share below.

| error | at the lower threshold (0.421 V) | row |
|---|---|---|
| comparator offset, 3 sigma | 1.5 mV sigma -> 0.09 dB | offset_sigma |
| threshold spread (buffer, sink, string), 3 sigma | 1.0 mV sigma -> 0.06 dB | threshold_sigma |
| both, 3 sigma together | <= 0.11 dB | window_error |
| thresholds' common systematic error | +-0.05 dB | threshold_high, threshold_low |

The window's 3 dB leaves only 0.07 dB over the ladder's step, and 0.5 dB to each edge: there is no
room to give the thresholds' systematic error more than 0.05 dB, which they meet at tt 27 C only
(temperature, below).

The slicer's tap: the zeros at REF, the ones at REF + A, so the data's mid-level is REF + A / 2.
VTM at 10 of 24 units is 0.2476 V, half of the step at the window's geometric centre
(sqrt(0.421 x 0.594) / 2 = 0.250 V) less 2.5 mV; row `slicer_level_error` judges VTM against that
half step, a ratio, so I Ru and temperature move both together.

`kuwen_compref`: a 5-transistor OTA (nfet_01v8_lvt 8 / 8 pair) in unity gain buffers REF onto vtb,
the string's foot (REF sees a gate only). 24 equal res_xhigh_po units (0.35 x 34.7 um) stand on
vtb: VTM 10 units up, VTL 17, VTH 24. The string's current, a PTAT copy, enters at VTH from the
tile; an NMOS copy of IREF (x2) sinks the same current out of vtb, so the OTA carries only the
copies' mismatch. The threshold is (VT ln 8) times a resistor ratio times the copy ratio. The unit's
length was set on the ref bench at tt 27 C (34.5 um: +1.45 / -1.57 dB; 34.7 um: +1.50 / -1.52 dB):
the unit's resistance is less than proportional to its length at this size (32.6 um gave 23.2 mV a
unit against 24.8 scaled from the 95 um units).

**Common mode (fails).** The upper threshold now sits at REF + 0.594 V, 1.51-1.56 V for REF at
0.92-0.97 V: XHI decides with both inputs there. The PMOS-input StrongARM's range (row `icm_max`,
its limit raised from 1.3 to 1.6 V for this reason) ends at 1.5 V at tt 27 C and ff -20 C and at
1.3 V at ss -20 C (CI cases). Fixes not built: an NMOS-input comparator for XHI (its range is at the
top), or hanging a second string from a buffered OUT downward so that XHI and XLO compare near REF.

## What fails, and why (rows left failing on OPEN.md)

**Thresholds over temperature (threshold_high, threshold_low).** The string's voltage is
n Ru I with I a PTAT copy, VT ln 8 / Rp times a copy ratio; Ru and Rp are both res_xhigh_po, so
their temperature coefficients cancel and VTx - REF = 0.2 n (Ru / Rp) VT ln 8 is proportional to the
absolute temperature: 20 log10(358 / 300) = +1.53 dB at 85 C and 20 log10(253 / 300) = -1.48 dB at
-20 C around the tt 27 C setting. Measured at the CI cases: threshold_high +1.50 dB (tt 27 C),
+3.05 dB (ss 85 C), -0.003 dB (ff -20 C) against 1.45..1.55 dB: the drift is the temperature's
alone. No resistor ratio removes it (every other kit resistor has a positive coefficient, so Ru of
another material only adds to the PTAT slope). The fix is a string current with a zero
temperature coefficient, I = I_PTAT + VEB / Rc, Rc of res_xhigh_po so that I Ru stays a resistor
ratio times (a VT + b VEB), a first-order bandgap sum scaled to 0.594 V. Hand sizing (not built):
with VEB about 0.55-0.6 V and dVEB/dT about -2 mV/K for a pnp_05v5 at tens of nA, zero slope at
27 C wants the PTAT part at 0.6 / (0.6 + 0.55), about 52-56 % of I: the tile's copy into VTH halves
(kuwen_agc chain.py MPS, m 2 -> 1, 48 nA) and VEB / Rc brings about 45 nA (Rc about 12.7 Mohm,
some 6300 squares, 2.7 times the string's resistor), forced by a second OTA across Rc from a pnp
biased by an IREF copy and copied into VTH by a long PMOS pair in strong inversion (its mismatch,
not weak-inversion copies'). The string's sink at vtb then takes I_PTAT + VEB / Rc (a copy of each).
Supply: the generator branch, the copy, the pnp's bias and the OTA add about 120 nA and the halved
PTAT copy saves 55 nA: ref_supply_current about 310 nA at tt 27 C and 360 nA at ss 85 C against
400 nA. The VEB curvature over -20..85 C is a few mV of the 1.15 V equivalent sum (about 0.2 %,
0.02 dB); the pnp's process spread of VEB, not yet simulated, sets how much of the +-0.05 dB the
corners take. Not built in this change.

**Thresholds' spread (threshold_sigma 1.0 mV, window_error 0.11 dB).** Monte Carlo of the reference
copies alone (tt_mm, 30 copies, seed 1): VTL - REF sigma 7.7 mV as benched; with the bench's PTAT
core resistor (the tile's kuwen_ptat R, 0.35 x 15 um) drawn 10 times wider and longer, 2.5 mV. The
threshold is I Ru with I set by another, small resistor: the pair's ratio carries that resistor's
mismatch (about 1.7 %: sqrt(7.7^2 - 2.5^2) = 7.3 mV). The 2.5 mV left is this cell's (the 24 units, the
buffer's offset, the sink copy). 1.0 mV is 0.24 % of 0.421 V: it needs the string current from a
resistor matched to the string (a local delta-VBE core whose resistor is drawn among the string's
units), and then the core's own delta-VBE mismatch and amplifier offset, in the order of 1 % for an
untrimmed core of this size (an estimate, not simulated here), still exceed it: the row needs a
trim of the thresholds. window_error (3 sigma of the offset and the threshold together, 0.71 dB
against 0.11 dB) follows from both spreads.

**Offset sigma (offset_sigma 1.5 mV).** Hand analysis item 7: the pair's area that 1.5 mV needs
fails the kickback, energy and current rows.

**Common-mode range's top (icm_max 1.6 V).** The PMOS pair has VDD - 1.6 V = 0.2 V of VSG at most
(less the tail switch's drop) against |VT| of the lvt pfet of 0.4-0.5 V: at 1.6 V it runs some
0.3 V below threshold, a thousandth of the current it has at 0.9 V, and the 50-60 fF of each drain
is not charged within 1 us. The NMOS pair that would decide there kicks its inputs down, which the
detector's one-way charger turns into a ratchet (item 3). Two ways out, neither built: NMOS source
followers in front of the pair (item 7; they also free the offset from the kickback), or a second
string hung down from a buffered detector output, so that XHI compares near REF (kuwen_compref
would then take OUT as an input, a pin change the tile would follow).

## Results under the burst contract (CI cases)

`make -C blocks/kuwen_comp check` (tt 27 C, ss 85 C, ff -20 C, ss-rhch -20 C, ten Monte Carlo
copies; `reports/kuwen_comp_signoff.md`). The mirrored layout (hand analysis 6) draws the pair as
four 10 / 1.6 um units a side in place of one 40 / 1.6 um finger: the schematic's figures are those
of before to the last digit but the area (0.0057 -> 0.0037 mm2); the rows the contract moved:

| row | tt 27 C | worst CI case | limit (before) | brief |
|---|---|---|---|---|
| threshold_high | +1.497 dB (0.594 V) | +3.05 dB ss 85 C, -0.003 dB ff -20 C **FAIL** | 1.45 .. 1.55 dB (1.0 .. 1.5) | <= +2 dB |
| threshold_low | -1.519 dB (0.420 V) | +0.04 dB ss 85 C, -3.03 dB ff -20 C **FAIL** | -1.55 .. -1.45 dB (-1.5 .. -1.0) | >= -2 dB |
| slicer_level_error | -4.16 mV | -4.34 mV ss 85 C | +-10 mV, against half the central step (+-5 mV, VTM - REF) | - |
| icm_max | 1.5 V **FAIL** | 1.3 V ss-rhch -20 C **FAIL** (1.6 V at ss 85 C) | >= 1.6 V (>= 1.3 V) | - |
| threshold_sigma | | 11.9 mV (10 copies) **FAIL** | <= 1.0 mV (0.8) | - |
| window_error | | 0.71 dB (10 copies) **FAIL** | <= 0.11 dB (0.25) | - |
| offset_sigma | | 2.07 mV (10 copies) **FAIL** | <= 1.5 mV (1.2) | - |
| kickback_peak | 25.2 mV | 26.6 mV ss 85 C (47.2 mV fs 85 C, full corners) | <= 50 mV | - |
| energy_per_decision | 858 fJ | 920 fJ ss 85 C | <= 2000 fJ | - |
| ref_supply_current | 246 nA | 294 nA ss 85 C | <= 400 nA | - |
| area | 0.0037 mm2 | | <= 0.006 mm2 | - |

**Extracted** (`make -C blocks/kuwen_comp postlayout`, Magic R + C with wire-to-wire coupling, the
CI cases; `reports/kuwen_comp_postlayout.md`). Before the mirrored layout the extracted comparator
decided one way at 1 mV (offset_systematic -2.22 mV; decision time, common-mode range and
hysteresis unreadable). Now:

| row | tt 27 C | ss 85 C | ff -20 C | ss-rhch -20 C | limit |
|---|---|---|---|---|---|
| offset_systematic | -0.071 mV | -0.073 mV | -0.077 mV | -0.056 mV | +-0.5 mV |
| hysteresis | 0.00 mV | 0.00 mV | 0.00 mV | 0.00 mV | +-0.1 mV |
| decision_time (1 mV) | 21.5 ns | 23.8 ns | 19.1 ns | 29.4 ns | <= 1000 ns |
| icm_min / icm_max | 0.5 / 1.4 V | 0.5 / 1.5 V | 0.5 / 1.4 V | 0.5 / 0.9 V | <= 0.6 / >= 1.6 V **FAIL** |
| kickback_peak | 27.0 mV | 28.4 mV | 27.2 mV | 13.3 mV | <= 50 mV |
| energy_per_decision | 2357 fJ | 2435 fJ | 2329 fJ | 2034 fJ | <= 2000 fJ **FAIL** |
| supply_current | 21.0 nA | 21.6 nA | 20.7 nA | 18.1 nA | <= 20 nA **FAIL** |
| output_rail_error | 4.8 mV | 4.6 mV | 4.8 mV | 6.0 mV | <= 50 mV |

**Energy after extraction (fails).** The schematic spends 858 fJ a decision; extracted, 2357 fJ
(2020 fJ before, when the extracted comparator decided one way, so that OUT did not toggle). The switching nets
carry 45-73 fF of wiring each (x, y 73 fF; dn, dp, clkb 72; q, qb, sn, rn 54-58; OUT 47; tail 44;
Magic): the row placer runs every net that leaves its row on a track to the trunk column at the
cell's right edge and on a metal4 trunk up the cell, about 60 um of wire per channel, for nets
whose devices sit within a few um of each other. Some 110 fF less switched capacitance would meet
the row; the mirrored tracks themselves cost about 35 fF of it (drawn without the mirror-image
spans, dn and dp fell from 72 to 62 fF). The fix is a hand-placed core: the latch, the resets and
the pair's drains wired locally between the rows (x, y, dn, dp as short metal1/metal2 nets, the
trunk column for the pins only). Not built; the rows stay failing on OPEN (rcx_ci).

**Full corners, schematic (2026-12-17).** `make -C blocks/kuwen_comp signoff-full-schematic
FORM=short` ran its 77 cases (154 decks, 50 min at two jobs) and was stopped in its 300-copy Monte
Carlo (it writes its records only at its end, so build/spec holds none of it); the figures below are
its bench outputs (build/sim/schematic_kuwen_comp/<case>) through the benches' own measures. Every
row passes at every case but icm_max (41 of 77 cases at 1.3-1.5 V, sf-rhch -20 C lowest) and
threshold_high / threshold_low (the 50 cases at -20 and 85 C: -0.01 .. +3.05 dB and -3.04 .. +0.04
dB). Worst of the rest: decision_time 6.56 ns (sf-rhch -20 C), kickback_peak 47.2 mV (fs 85 C),
kickback_residual 0.69 uV, energy_per_decision 1403 fJ and supply_current 12.5 nA (fs
85 C), offset_systematic +-0.004 mV, hysteresis 0.04 mV, slicer_level_error -4.58 mV (sf 85 C),
ref_supply_current 346 nA (sf-rlch 85 C), regeneration_tau 0.45 ns.

The full-corner figures below are from the first contract (four units, thresholds at +-1.25 dB of
0.25 V) and have not been re-run.

## Results (first contract)

`make -C blocks/kuwen_comp check` (CI cases, ten Monte Carlo copies) and, for the figures below,
`python -m kuwen.signoff --block kuwen_comp --cases full --form full --mc 60 --seed 1001 --report`
(15 corner-temperature cases and 1.71 / 1.89 V, 60 copies): `reports/kuwen_comp_signoff.md`.
Post-layout (`make -C blocks/kuwen_comp postlayout`, both cells extracted with R and C):
`reports/kuwen_comp_postlayout.md`.

| row | worst over the corners | limit |
|---|---|---|
| decision_time (1 mV) | 6.5 ns (sf -20 C) | <= 1000 ns |
| metastable_overdrive | 10 uV resolves everywhere (the ladder's floor) | <= 10 uV |
| regeneration_tau | 0.44 ns | <= 100 ns |
| icm_min / icm_max | 0.2 V / 1.3 V (ss -20 C) | <= 0.6 / >= 1.3 V |
| kickback_peak / kickback_residual | 47.2 mV (fs 85 C) / 0.44 uV | <= 50 mV / <= 4 uV |
| energy_per_decision / supply_current | 1.40 pJ / 12.5 nA (fs 85 C) | <= 2 pJ / <= 20 nA |
| output_rail_error | 2.2 mV | <= 50 mV |
| offset_systematic / hysteresis | 0.004 mV / 0.04 mV | +-0.5 / +-0.1 mV |
| offset_sigma (60 copies) | **1.98 mV** | <= 1.2 mV |
| threshold_high / threshold_low | **-0.26 .. 2.83 dB / -2.84 .. 0.31 dB** (tt 27 C: 1.26 / -1.28) | 1.0 .. 1.5 / -1.5 .. -1.0 dB |
| slicer_level_error | -4.5 mV (sf -20 C) | +-5 mV |
| ref_current / ref_supply_current | 0 pA / 316 nA | <= 0.01 pA / <= 400 nA |
| threshold_sigma / window_error (60 copies) | **5.07 mV / 0.63 dB** | <= 0.8 mV / <= 0.25 dB |
| area (kuwen_comp) | 0.0057 mm2 | <= 0.006 mm2 |

**What fails (OPEN).**
- **The common-mode range's top** (burst contract): `icm_max` 1.5 V at tt 27 C, 1.3 V at ss -20 C
  against the 1.6 V the upper threshold (REF + 0.594 V) needs; XHI decides there.
- **The thresholds drift with temperature**: I Ru is PTAT, about +-1.55 dB over -20..85 C at
  every process corner (threshold_high -0.26 dB at -20 C and 2.83 dB at 85 C against 1.0-1.5 dB).
  The detector's k does not move with temperature, so the thresholds must not: the string needs a
  temperature-independent current (a bandgap-style sum of the PTAT current and a VBE / R current;
  the kit's other resistors all have positive temperature coefficients, so no resistor ratio
  cancels the PTAT current's +3300 ppm/K). Not built.
- **The thresholds' mismatch spread** (threshold_sigma 5.1 mV against 0.8 mV): the string units'
  own mismatch (I Ru with a fixed current) and the buffer's offset (VTM - REF). Wider or more units
  (the kit's generator draws 0.35 um only) and a larger buffer pair would cut it.
- **The comparator's offset sigma** (1.98 mV against the 1.2 mV the budget allows): the pair
  dominates; 1.2 mV wants about 2.7 x its area, which the kickback row (47 mV of 50 at fs 85 C)
  does not leave room for with this topology; a preamplifier or offset calibration would.
- The window_error row (0.63 dB against 0.25 dB) is the sum of the last two.
- The extracted Monte Carlo holds the comparator only: with the extracted reference cell's copies
  one deck's operating point did not converge, so threshold_sigma and window_error are measured
  on the schematic only.
