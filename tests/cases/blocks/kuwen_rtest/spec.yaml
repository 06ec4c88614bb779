# kuwen_rtest: one res_xhigh_po, w = 0.35 um, l = 10 um (a test block, not part of the receiver).
block: kuwen_rtest
description: One res_xhigh_po resistor between A and B (test block)
pins:
  A: [signal, inout, Resistor end A]
  B: [signal, inout, Resistor end B]
  VSS: [ground, inout, Substrate]
conditions: {vdd: 1.8, temp_C: 27}
rows:
  - name: resistance
    brief: null
    limit: {min: 45, max: 80}
    unit: kOhm
    reason: >-
      About 2 kOhm per square of res_xhigh_po over 28.6 squares (10 / 0.35 um) and its contacts;
      the window takes the model's process and temperature spread.
    bench: dc
    corners: full
  - name: area
    brief: null
    limit: {max: 0.001}
    unit: mm2
    reason: The resistor with its tap ring, a few hundred um2.
    bench: layout_area
    corners: layout
