# kuwen_pga: closed-loop capacitive gain stage around kuwen_amp, with its PTAT bias (issue 4).
# `brief` is the brief's figure where the brief has the row, null where it has none;
# every limit that is not the brief's carries its reason.
block: kuwen_pga
pins: [VDD, VSS, VIN, OUT, G0, G1, G2, G3, G4]
conditions: {vdd: 1.8, cl_pF: 20, temp_C: 27, codes: "n = 1..31, gain n/2"}
corners:
  ci: [tt_27, ss_85, ff_-20]
  full: [tt, ss, ff, sf, fs]
  temps: [-20, 27, 85]
rows:
  - name: supply_current
    brief: null
    limit: {max: 15}
    unit: uA
    reason: >-
      The amplifier's own row is 10 uA at a fixed 0.5 uA IBIAS; the stage adds the PTAT core
      (two 0.5 uA branches and the start-up pull-up) and the 0.5 uA VCM copy, and the PTAT raises
      every current by about 25 % at 85 C (reports/kuwen_ptat.md).
    bench: pga_ac
    corners: full
  - name: bias_current
    brief: null
    limit: {min: 0.35, max: 0.75}
    unit: uA
    reason: >-
      IBIAS into the amplifier, nominal 0.5 uA at 27 C; the PTAT moves it by about -20 % / +25 %
      over -20..85 C. The stage rows at each temperature check the amplifier at those currents.
    bench: pga_ac
    corners: full
  - name: gain_error
    brief: null
    limit: {max: 0.5}
    unit: dB
    reason: >-
      Largest |gain - 20 log(n/2)| over the codes at 1 kHz: the gain-error allowance of the
      milestone-one gain plan, which keeps the 0.5 Vpp +-2 dB window with 2.9 dB ladder steps.
    bench: pga_ac
    corners: full
  - name: gain_step_error
    brief: null
    limit: {max: 0.5}
    unit: dB
    reason: Error of each step between measured codes against its nominal; same allowance as gain_error.
    bench: pga_ac
    corners: full
  - name: settling_1pct
    brief: {max: 10}
    limit: {max: 100}
    unit: us
    reason: >-
      As the amplifier's row (spec/kuwen_amp.yaml, milestone one): 10 us at the top code needs an
      output stage above the whole 12 uA budget; a gain step settled within 10 % of a 1 ms bit.
    bench: pga_step
    corners: full
  - name: thd
    brief: {max: -50}
    limit: {max: -50}
    unit: dB
    at: 0.8 Vpp out, 1 kHz, top code
    bench: pga_thd
    corners: full
  - name: output_swing_thd
    brief: null
    limit: {max: -40}
    unit: dB
    reason: >-
      Output swing of the stage, held as THD at 1.2 Vpp, 1 kHz, top code: twice the AGC window's
      top (0.63 Vpp), the level a signal reaches between an input step and the AGC's next update.
    bench: pga_thd
    corners: full
  - name: noise_band
    brief: null
    limit: {max: 70}
    unit: uV rms
    reason: >-
      Input-referred over 100 Hz-10 kHz at the top code: the smallest input, 2 mVpp (0.71 mV rms),
      stays 20 dB above it.
    bench: pga_noise
    corners: full
  - name: hp_corner
    brief: null
    limit: {max: 2}
    unit: Hz
    reason: >-
      Highest over the codes. A 16-bit wake code at 1 kbit/s lasts 16 ms; a 2 Hz corner (80 ms)
      lets a code of all ones droop by at most 18 %.
    bench: pga_ac
    corners: full
  - name: lp_corner
    brief: null
    limit: {min: 5}
    unit: kHz
    reason: >-
      Lowest over the codes. OOK edges at 1 kbit/s need a rise time under 10 % of a bit (100 us),
      i.e. a bandwidth above 0.35/100 us = 3.5 kHz; 5 kHz with margin.
    bench: pga_ac
    corners: full
  - name: psrr_plus_1k
    brief: {min: 50}
    limit: {min: 50}
    unit: dB
    at: 1 kHz, top code, gain from VIN over gain from VDD
    bench: pga_ac
    corners: full
  - name: output_dc
    brief: null
    limit: {min: 0.8, max: 1.0}
    unit: V
    reason: >-
      The centre of the output swing (VCM plus offset). The amplifier swings 0.2-1.6 V
      (spec/kuwen_amp.yaml); a 1.2 Vpp output fits only if its centre lies within 0.8-1.0 V.
    bench: pga_ac
    corners: full
  - name: gain_error_mc
    brief: null
    limit: {max: 0.5}
    unit: dB
    reason: >-
      Worst |gain - nominal| over the Monte Carlo copies at codes 1, 16 and 31 (MiM and device
      mismatch): the same allowance as gain_error, which keeps the AGC's 2.9 dB ladder monotonic.
    bench: pga_mc
    corners: mc
  - name: output_offset_sigma
    brief: null
    limit: {max: 20}
    unit: mV
    reason: >-
      sigma of OUT - VCM over the Monte Carlo copies. With output_dc's 0.1 V of room on each side
      of a 1.2 Vpp swing, 3 sigma must stay below 60 mV.
    bench: pga_mc
    corners: mc
