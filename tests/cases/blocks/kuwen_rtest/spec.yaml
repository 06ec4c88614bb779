# kuwen_rtest: one res_xhigh_po, w = 0.35 um, l = 8.5 um (a test block, not part of the receiver).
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
      About 2.6 kOhm per square of res_xhigh_po with its heads, over 24.3 squares (8.5 / 0.35 um):
      62.5 kOhm at tt; the kit's R corners move it -15/+15 % (53.1 at rlcl 85 C, 71.9 at rhch
      -20 C), inside the window. At 10 um (73.6 kOhm) the high-R corner read 84.6.
    bench: dc
    corners: full
  - name: area
    brief: null
    limit: {max: 0.001}
    unit: mm2
    reason: The resistor with its tap ring, a few hundred um2.
    bench: layout_area
    corners: layout
