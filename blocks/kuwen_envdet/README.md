# kuwen_envdet

The envelope (level) detector of the AGC, at the second gain stage's output (issue 16): a peak
detector closed around an OTA, with a reset instead of a leak, and a zero-signal replica REF.
Pins `VDD VSS VIN IBIAS RST OUT REF`.

**Contract change (2026-12-16, after its first commit):** C_H is 6 pF, not 5 pF (the loads line of
`params.yaml` `transfer:`); the transfer, the pins and everything else are as first published. With
5 pF the extracted ripple (2.08 mV) and droop (0.104 dB) failed at ss 85 C. Kickback of 1 fC now
moves OUT by 0.17 mV.

**Contract change (2026-12-16, burst contract): OUT - REF = A, the step of the ones above the
zeros** (`params.yaml` `transfer:`), not Vpp / 2. The co-simulation of the whole chain
(`blocks/kuwen_agc` README) showed why: a wake-up frame arrives after silence, the stage's output
idles at its baseline, and the zeros of the frame sit at that baseline, which is REF (the mean over
seconds); the ones sit a whole step above it. Read as Vpp / 2, the AGC held the output 4-6 dB low.
The circuit is unchanged: what changed is what its output means, its benches (a burst after
silence) and the comparator block's thresholds (kuwen_compref, REF + 0.421 / 0.594 V, slicer at
REF + 0.25 V). A new row, `ref_hold`, holds REF at the zero level through a frame.

**Contract** (`params.yaml` `transfer:`): OUT - REF = k A, k = 1, A = the step of the ones above the
zeros (the stage output's Vpp of a burst after silence). The brief's window 0.5 Vpp +-2 dB is
OUT - REF = 0.397 / 0.500 / 0.629 V; kuwen_compref's thresholds sit inside at +-1.5 dB,
0.421 / 0.594 V. OUT is the largest VIN since the last RST pulse (held on C_H = 6 pF); REF is VIN
low-passed by a pseudo-resistor onto C_R = 4 pF over seconds: the baseline VIN idled at before the
frame, held through the frame (row `ref_hold`), and equal to OUT at zero input within the
detector's offset. The data's mid-level is REF + A / 2 (the slicer compares VIN with
kuwen_compref's VTM = REF + 0.25 V). OUT and REF take capacitive loads only. RST (1.8 V logic,
>= 20 us) pulls OUT to VSS; the AGC pulses it after each move down of the gain. IBIAS sinks 0.1 uA
from a PTAT copy in the tile (kuwen_ptat's mirror pfet at a fifth of its width); the benches model
it with a bench source proportional to absolute temperature.

## Hand analysis: the zero level through a frame (burst contract)

Three things can move the zeros away from REF during a 36-bit frame (16 preamble, 16 code, 4
trailer; up to half of it ones):

1. **REF itself, pulled by the signal through the pseudo-resistor.** Four elements in series
   (`pseudo_pairs: 2`), each a pfet in weak inversion: with the ones 0.629 V above REF, each
   element sees about 0.16 V half of the time, and the back-to-back pair's current is bounded by the
   reverse element's subthreshold leakage, fA. Simulated: REF rises 0.79 mV over the frame at tt
   27 C, 2.6 mV at ss 85 C (row `ref_hold`, limit 5 mV = 0.1 dB at the lower threshold 0.421 V).
   Even a stage saturated at the rail for the first bits (0.9 V above REF, as the chain's top gain
   gives at 20 mVpp) moved it 0.6 mV: the detector's pseudo-resistor is not what climbed in the
   co-simulation. The same OUT2 waveform of that co-simulation, replayed into the detector alone,
   moved REF by 0.5 mV in 36 ms where the chain's REF climbed 40 mV: the climb comes from what
   else sits on REF in the chain (kuwen_compref's buffer and the comparators clocked beside it;
   see kuwen_agc README), not from this cell.
2. **The stage's own high-pass** (kuwen_pga `hp_corner`, 0.19 Hz at tt 27 C, up to 1.7 Hz at 85 C
   on the R/C corners, limit 2 Hz): during a burst of duty D the stage output's mean relaxes back
   to its DC, so the baseline (zeros and ones together) sinks by about D A t / tau per stage,
   tau = 1 / (2 pi f_hp). Over 16 bits with D = 0.5 and A = 0.5 V: 2.4 mV per stage at 0.19 Hz
   (tau 0.84 s), about 5 mV for the cascade, 0.09 dB; at 2 Hz (tau 80 ms) 25 mV per stage,
   up to 50 mV, 0.9 dB, and over the whole frame twice that. OUT is the largest VIN since the last
   reset, so it keeps the first ones' level as the baseline sinks: the error appears only after a
   reset (a move down), where OUT re-acquires ones that sit lower by the droop so far. It is now
   the row `late_reset_error` (2026-12-16, issue 16): a frame of alternating bits at A = 0.5 V
   through two bench high-passes at the stage's hp_corner limit (2 Hz: the contract between the
   blocks), RST in bit 17, OUT - REF read at the end of bit 23. It reads 1.89 dB low at tt 27 C
   (1.91 at ss 85 C) against 0.1 dB, as the hand estimate says: the baseline falls by
   D A (1 - exp(-t / tau)) per stage, 0.12 A per stage at t = 22 ms, tau = 80 ms. **The row fails
   and stays failing (OPEN.md).** Why it is a row and not a detector change: the error belongs to
   the stages' corner, not to the detector. A valley hold (REF = the lowest VIN since RST) would
   follow the zeros down but hold them while OUT holds the first one re-acquired, so the error
   only changes sign and size (about +0.6 dB at the same read, 6 ms after the reset); it also
   needs a second OTA and charger (about 0.15 uA, which takes the detector past its 0.5 uA share
   at 85 C), makes REF a held minimum that a noise spike pulls down, and changes what REF means to
   `kuwen_compref` and the chain. What removes it is a lower stage corner: 0.1 dB needs
   tau >= 1.9 s per stage, hp_corner <= 0.08 Hz at every corner. The stage reads 0.2 Hz at 27 C
   (set by the solver's gmin, README of the repository) and up to 1.5 Hz at ss 85 C, where the
   pseudo-resistors' leakage sets it; that is the gain stage's work (its hp_corner limit and its
   pseudo-resistors at 85 C), and this row measures it at whatever limit the stage's spec holds.
3. **Offsets**: the OTA's offset adds to OUT - REF at every step (row `zero_offset`, 3.4 mV at
   tt 27 C; 0.07 dB at 0.421 V).

**Pins for the tile**: all seven on **metal4 at the top edge** of the cell (231.8 x 74.55 um now),
the trunks' top ends between the MOS rows and the MiM cells, 0.4 um wide at 0.9 um pitch, left to
right IBIAS, OUT, REF, RST, VDD, VIN, VSS; centres now at 74.2 ... 79.6 um from the cell's left edge.
The positions follow the rows' width: the tile reads them from the written cell
(`kuwen.layout.magic.cell_info("kuwen_envdet")`), as kuwen_pga reads its children's. `layout.PIN_EDGE`.

| file | what it is |
|---|---|
| `spec.yaml` | transfer and its error over the window, gain k, attack, droop over 15 zeros, ripple, input range (0.05 and 1.2 Vpp), zero-signal offset, supply current, PSRR, Monte Carlo gain and offset, area |
| `params.yaml` | the contract (`transfer:`), sizes |
| `generator.py` | Hdl21 module |
| `benches.py` | deck `tran` (ten copies: seven steps 0-0.65 V, one at 0.5 V with VDD ripple, after a reset, 1010 preamble, 15 zeros, 1010; a 36-bit frame at the window's top; the same frame at 0.5 V through two bench high-passes at the stage's hp_corner limit with a second reset in bit 17), Monte Carlo (gain at 0.5 V and zero-signal offset per copy) |
| `hand.py` | the hand model's figures beside the simulated worst case |
| `layout.py` | MOS rows and the two MiM cells (C_H, C_R) from `kuwen/layout/mim_array.py` |
| `faults.py` | OTA pair unequal (offset rows), C_H cut from OUT in the layout (LVS) |

`make -C blocks/kuwen_envdet check`, `check-full`, `layout`, `drc`, `lvs`, `pex`, `postlayout`,
`faults`, `datasheet`.

## Hand analysis: which detector

(Written under the first, DC-balanced contract, Apk = Vpp / 2; under the burst contract the zeros
sit at the baseline and the ones a step A = Vpp above it. The choice holds: a peak detector with a
reset reads the ones' level whatever the zeros do.)

The signal is the AC-coupled OOK at the stage's output: ones at mean + Apk, zeros at mean - Apk,
edges of 70 us (the stage's 5 kHz band), one bit 1 ms, runs of zeros up to 15 bits (a 16-bit code
with at least one one). The AGC needs Apk to about 0.25 dB (its share of the error budget below) at
0.2-0.32 V, within one bit of a gain change, held across the zero runs, for 0.5 uA.

1. **Rectifier and low-pass filter.** The output is the mean of |VIN - mean|, which for OOK depends
   on the pattern (2 Apk D (1 - D) for a density D of ones: Apk at D = 0.5, 0.36 Apk at D = 0.1), so
   the transfer is not k Apk. Its ripple at 1 kbit/s is about Apk T_bit / (4 tau): 1 % needs
   tau >= 25 ms, and settling to 1 % then takes 4.6 tau = 115 ms, a hundred bits, against the
   brief's one bit. Rejected on attack and on pattern dependence.
2. **Peak detector with a leak (source follower onto C_H, a current sink).** Two conditions pull
   the leak apart. Droop over 15 zeros within 0.1 dB at 0.2 V (2.3 mV) needs I_leak / C_H <=
   0.15 V/s. But the open-loop follower only settles to within n VT of its final level on a time
   constant C_H n VT / I_leak (its current is exponential in VGS): 0.23 s at that leak, so one bit
   after a step it still reads n VT ln(C_H n VT / (I_leak t)) = 150 mV low. A leak large enough to
   settle in a bit (I_leak / C_H >= 100 V/s) droops 1.5 V over the zero run. No leak satisfies
   both; and the follower's VGS (with body effect, about 0.7 V at 1.5 V) would put its gate above
   VDD at the top of the 1.2 Vpp range. Rejected.
3. **Peak detector closed around an OTA, reset instead of leak (chosen).** The OTA compares VIN
   with OUT and turns on a pfet charger (switch MSW in series with the current source MCS) while
   VIN > OUT: the loop's gain divides the switch's threshold, so k = 1 to the OTA's offset, and a
   pfet from VDD reaches the top of the range (OUT to 1.55 V at 1.2 Vpp). Nothing discharges C_H
   but leakage, so droop is leakage over the run (about 1 pA x 15 ms / 6 pF = 2.5 mV, 0.09 dB; hand.py),
   and the decay the AGC needs after a gain change comes from RST, which the digital block owns
   anyway. Attack is the charger's slope, I_CS / C_H = 10.5 nA / 6 pF = 1.75 mV/us: 0.6 V (1.2 Vpp)
   in 343 us with the input's 70 us edge, under a third of a bit. The charger's current source
   bounds the overshoot when the OTA turns the switch off: delta = sqrt(2 C_x dV_x 2 n VT s / I_tail),
   about 4 mV with C_x = 20 fF, dV_x = 0.5 V, s = 1.75 mV/us, I_tail = 0.15 uA; this is the
   zero-signal offset's origin after a reset onto a static input.
4. **REF from VIN, not from VCM.** The stage's output DC is VCM plus its own offset (kuwen_pga
   output_offset_sigma up to 20 mV): a reference from the tile's VCM would carry that into
   OUT - REF, 60 mV (3 sigma) against a 199 mV threshold, 2.7 dB. The mean of VIN through a
   pseudo-resistor (the stage's own feedback element, odd-symmetric pairs, so a balanced swing
   moves no net charge) is the stage's DC with its offset.

Headroom and the overshoot fixed the device types and currents (params.yaml gives each reason):
with a std-Vt pfet mirror (VSG 1.0 V at 50 nA) the pair's drains sat at 0.8 V and the pair went to
triode above 1.2 V (OUT ran to VDD at 0.8 Vpp), so the mirror is lvt (drains at 1.3 V). An lvt pair
left the OTA's low output level (its tail) too high to turn the std-Vt switch on at the top of the
range (1.2 Vpp at ff -20 C settled in 2.1 ms); the std-Vt pair's larger VGS pulls it low enough.
The switch is a long std-Vt pfet, off at the OTA's balanced output (a W 1 / L 1 switch leaked 50 pA
there and OUT crept 9 mV above VIN). The overshoot after a reset (6.4 mV at ff -20 C with a 0.1 uA
tail and a 28 nA charger) fell to 1.7 mV with 0.15 uA and 10.5 nA, per the square-root law above.
The pair's gate-source capacitance couples the tail's step at each bit edge onto C_H, which is the
1.1 mV ripple (1.2 mV on 5 pF).

**Offset spread (issue 16, 2026-12-16).** The OTA's input-referred offset is
sigma^2 = sigma_VT(MI)^2 + (gm_L / gm_I)^2 sigma_VT(ML)^2, sigma_VT = A_VT / sqrt(W L). With pair and
mirror at 64 um^2 each (MI W 16 / L 4, ML lvt W 8 / L 8) zero_offset_sigma read 1.68 mV of the CI's
20 copies (1.70 mV of 60) against 1.5. Doubling one area at a time, same seeds, 60 copies: the pair
1.41 mV, the mirror 1.29 mV, so the mirror holds the larger share: the lvt pfet's A_VT is the larger,
and at W/L = 1 and 75 nA it runs near weak inversion, where gm_L / gm_I is near 1. A longer mirror
both adds area and lowers its gm/ID (stronger inversion), so its term falls twice: W 12 / L 16
(192 um^2, W/L 0.75) reads 1.25 mV of 60 copies and **0.98 mV of the CI's 20** (L 24 is outside the
lvt model's range). Currents are unchanged (the detector draws 0.38 uA at ss 85 C, the same as before:
sizing only, inside its 0.5 uA share of the brief's 1 uA). Not the pair: a wider pair puts more
gate-source capacitance on OUT, which is the ripple's origin (1.29 mV now against 2). The price: the
mirror's gate capacitance (about 3 pF on dl) slows the OTA's turn-off of the charger after a reset,
and the zero-signal offset's systematic part rose by about 0.6 mV (4.6 mV at ss-rhch -20 C against
the 5 mV of zero_offset; 3.8 before), and by 1.8 mV extracted, where it now fails at ff -20 C
(5.48 mV) and ss-rhch -20 C (5.35 mV) (What fails, below).

## Error budget (the AGC's window, 0.5 Vpp +-2 dB)

The thresholds sit at +-1.5 dB (kuwen_compref, 3 dB apart: wider than the AGC ladder's largest
step, 2.92 dB, so the AGC cannot hunt); the 0.5 dB from each to the brief's edge is the budget.
At the lower threshold (OUT - REF = 0.421 V), worst case, errors added linearly:

| term | allocation | measured | source |
|---|---|---|---|
| detector gain error, systematic | 0.15 dB | burst contract, CI cases: 0.02 dB (tt 27 C); earlier, Vpp/2 contract: 0.045 dB over 15 PVT cases, 0.080 dB extracted | `transfer_error` |
| detector spread, 3 sigma | 0.10 dB | burst contract: 0.065 dB (sigma 0.022 dB, 20 copies) | `gain_sigma` |
| comparator offset and threshold spread, 3 sigma together | 0.11 dB | kuwen_comp `window_error` (fails: 0.71 dB, 10 copies) | kuwen_comp |
| thresholds' common systematic error | 0.05 dB | kuwen_comp `threshold_high` / `threshold_low` at tt 27 C (fail over temperature) | kuwen_comp |
| gain-step error | 0.09 dB | 0.044 dB (worst Monte Carlo gain error, codes 1, 16, 31) | kuwen_pga `gain_error_mc` |
| **total** | **0.50 dB** | | |

With the step twice the old Vpp / 2, the detector's offset and its spread are half as large in dB:
`gain_sigma` (0.045 dB under the old contract) now passes its 0.033 dB. `zero_offset_sigma`
(1.68 mV of 20 copies against 1.5) failed until the mirror was resized (0.98 mV now, above); its limit
was not moved.

Supply ripple is outside the budget: 20 mV at 1.37 kHz moves OUT - REF by at most 0.36 mV
(0.016 dB) at the worst case, ff 85 C, where that is 35.0 dB against our own 40 dB row (below).

## Results under the burst contract (CI cases)

`make -C blocks/kuwen_envdet check` after the mirror's resizing and with the row late_reset_error
(tt 27 C, ss 85 C, ff -20 C, ss-rhch -20 C and 20 Monte Carlo copies, 2026-12-16;
`reports/kuwen_envdet_signoff.md`): 48 of 52 records pass. Worst cases: transfer_error 0.027 dB,
attack 430 us (ss-rhch -20 C), droop 0.060 dB, ripple 1.29 mV (ss 85 C), zero_offset 4.6 mV
(ss-rhch -20 C), supply current 0.384 uA (ss 85 C), psrr 54.6 dB, ref_hold 2.6 mV (ss 85 C),
gain_sigma 0.015 dB, zero_offset_sigma 0.98 mV, area 0.0173 mm2. Failing: **late_reset_error 1.88-1.91 dB
at every CI case against 0.1** (the stages' 2 Hz corner, above). Before the resizing: 46 of 47, failing
zero_offset_sigma 1.68 mV.

The full corners below were run under the first contract (Vpp / 2) and have not been re-run
under the burst contract.

## Every corner

`python -m kuwen.signoff --block kuwen_envdet --cases full --form full --mc 200 --seed 1001
--view schematic_fullcorners` (tt/ss/ff/sf/fs at -20/27/85 C and the 200-copy Monte Carlo):
151 of 154 records pass. Worst cases: transfer_error 0.045 dB (fs 27 C), gain 0.996 (fs 85 C),
attack 586 us (sf -20 C), droop 0.080 dB (sf 85 C), ripple 1.49 mV (ff 85 C), input_range_low_error
0.43 dB (ss 85 C), input_range_high_error 0.021 dB (fs 85 C), zero_offset 3.9 mV (fs -20 C),
supply current 0.386 uA (ff 85 C), area 0.0173 mm2, gain_error_mc 0.134 dB, zero_offset_sigma
1.40 mV. Failing: psrr 35.0 dB at ff 85 C and 38.1 dB at fs 27 C (against 40); gain_sigma 0.043 dB
(against 0.033).

## What fails (also in OPEN.md from the records)

- `gain_sigma`: 0.045 dB schematic, 0.041 dB extracted (CI Monte Carlo, 20 copies), 0.043 dB of
  200 copies, against 0.033 (the budget's 0.1 dB as 3 sigma).
- `zero_offset` extracted (make postlayout, 2026-12-16): 5.48 mV at ff -20 C and 5.35 mV at ss-rhch
  -20 C against +-5 (schematic 2.26 / 4.63 mV; before the mirror's resizing 3.67 mV extracted at
  ff -20 C). The larger mirror's gate capacitance slows the OTA's turn-off of the charger after a
  reset and the overshoot grew; the resizing traded this systematic part for the spread
  (zero_offset_sigma 1.04 mV extracted, was 1.32). Not resolved: a mirror between the two
  (W 8 / L 12), or a charger that slows near the end of the attack, is the next step.
- `late_reset_error`: 1.9 dB at every CI case against 0.1 (a reset late in a frame with the two
  stages' high-pass at their 2 Hz limit; hand analysis point 2 above: the stage's corner, not the
  detector, is what must change).
- `psrr` at ff 85 C (35.0 dB) and fs 27 C (38.1 dB) against 40, full corners only (the CI cases
  pass: 43.4 / 58.7 / 56.1 dB schematic, 41.1 / 52.3 / 57.9 dB extracted).
