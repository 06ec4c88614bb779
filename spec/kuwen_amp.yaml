# kuwen_amp: three-stage SMFFC amplifier into a 20 pF cap_mim_m3_1 hold capacitor.
# Frozen at milestone one (reports/milestone1.md). `brief` is the figure of the brief; `limit` is
# ours; `reason` is written wherever they differ. Limits move only for a written engineering reason.
block: kuwen_amp
pins: [VDD, VSS, INP, INN, OUT, IBIAS]
conditions: {vdd: 1.8, vcm: 0.9, cl_pF: 20, temp_C: 27, ibias_uA: 0.5}
corners:
  ci: [tt_27, ss_85, ff_-20]
  full: [tt, ss, ff, sf, fs]          # each at -20, 27 and 85 C; sf/fs labelled by what they measure
  temps: [-20, 27, 85]
  supply: [1.71, 1.89]                 # tt, 27 C; rows marked supply: true
rows:
  - name: supply_current
    brief: {max: 12}
    limit: {max: 10}
    unit: uA
    reason: >-
      Tightened: the hand model draws 9.5 uA (IBIAS 0.5 + PMOS bias 0.5 + tails 3.0 + 1.0 +
      output 4.5); the AGC chain cascades two stages, so every uA counts twice. Every branch is a
      whole-unit copy of the fixed IBIAS, so the total moves little over corners; 0.5 uA is left
      for that spread and for mismatch of the output mirrors.
    bench: bench_supply
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: open_loop_gain
    brief: {min: 80}
    limit: {min: 80}
    unit: dB
    bench: bench_ac
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: gbw
    brief: {min: 200}
    at: into 20 pF
    limit: {min: 200}
    unit: kHz
    bench: bench_ac
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: phase_margin
    brief: {min: 50}
    at: into 20 pF
    limit: {min: 55}
    unit: deg
    reason: >-
      Tightened: the hand model gives 71 deg for SMFFC (55 deg for SMC) at tt; 55 deg keeps the
      unity-gain step well damped (a two-pole loop at 55 deg has damping 0.54 and 13 % overshoot,
      at 50 deg 0.48 and 18 %) with 16 deg left for corners, mismatch and layout.
    bench: bench_ac
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: slew_rate
    brief: {min: 0.1}
    limit: {min: 0.1}
    unit: V/us
    bench: bench_slew
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: output_swing_low
    brief: {max: 0.2}
    limit: {max: 0.2}
    unit: V
    reason: >-
      The brief's one row 'output swing 0.2-1.6 V' is held as its two ends. Swing is the output
      range where the open-loop DC gain stays within 20 dB (a factor 10) of its peak, so the loop
      gain of the top code still exceeds 55 dB there. The ends are absolute voltages at the
      nominal 1.8 V: they are not held at 1.71 V, where 1.6 V is 0.11 V from the rail.
    bench: bench_swing
    corners: full
  - name: output_swing_high
    brief: {min: 1.6}
    limit: {min: 1.6}
    unit: V
    reason: Second end of the brief's swing row (see output_swing_low).
    bench: bench_swing
    corners: full
  - name: thd
    brief: {max: -50}
    at: 0.8 Vpp out, 1 kHz, closed loop
    limit: {max: -50}
    unit: dB
    bench: bench_thd
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: input_noise_10k
    brief: {max: 100}
    at: 10 kHz, input-referred
    limit: {max: 100}
    unit: nV/rtHz
    bench: bench_noise
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: offset_sigma
    brief: {max: 3}
    at: input-referred, mismatch Monte Carlo
    limit: {max: 3}
    unit: mV
    bench: bench_offset_mc
    corners: mc
  - name: psrr_plus_1k
    brief: {min: 50}
    at: 1 kHz, unity-gain feedback
    limit: {min: 50}
    unit: dB
    bench: bench_psrr
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: settling_1pct
    brief: {max: 10}
    at: every gain code of the closed-loop stage
    limit: {max: 100}
    unit: us
    reason: >-
      Revised from the hand model: linear 1 % settling is ln(100)(1+G)/(2 pi GBW). At the top code
      of the planned stage (G = 15.5, beta = 1/16.5) and the predicted GBW of 277 kHz it is 44 us.
      10 us there needs GBW >= 1.2 MHz, i.e. Gmeff >= 4 x 2 pi x 1.2 MHz x 20 pF = 0.6 mS: 14 uA of
      output current at gm/ID 22 for the output pair alone, above the whole 12 uA budget (at the
      brief's single 30 dB stage, beta = 1/32.6, it needs 2.4 MHz and 27 uA). The receiver's need:
      at 1 kbit/s a bit lasts 1000 us and the AGC changes gain only between bits, so a gain step
      settled within 10 % of a bit (100 us) leaves 90 % of the bit to the envelope detector.
    bench: bench_settling
    corners: full
    supply: true           # also at 1.71 V and 1.89 V
  - name: area
    brief: {max: 0.04}
    at: layout bounding box, excluding the 20 pF load
    limit: {max: 0.04}
    unit: mm2
    bench: layout_area
    corners: [layout]
