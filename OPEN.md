# Figures and requirements not yet met

Written by `make signoff` (`kuwen/release.py`) on 2026-12-16 from the records on disk (views schematic, rcx, rcx_ci); the second part is kept by hand in `OPEN.hand.md`. `make release` refuses while this list holds a row.

## Measured figures not met

None: every row of every block meets our limit and the brief's figure in every record.

## Brief requirements not built yet (OPEN.hand.md)

- One gain stage with the brief's 0-30 dB range in 6 dB steps from binary banks (ours gives n/2, -6 to +23.8 dB) (issue 14)
- Settling at every gain code measured on gain changes too, and the phase margin at the stage's feedback factor as a row (issue 14)
- Resistor and MiM corners (the kit's ll/hh/hl/lh) in every block's sign-off, full PVT and 300-sample Monte Carlo in `make signoff-full`, process-and-mismatch Monte Carlo (issue 15)
- Extraction with wire-to-wire coupling capacitance, cross-checked by a second extractor (issue 15)
- Envelope detector and dynamic comparators, signed off with layout (issue 16)
- Verilog AGC and 16-bit wake-code correlator, co-simulated with the transistor chain (ngspice d_cosim + Verilator) over 2-200 mV, waking across the full 40 dB range; planted fault "AGC gain bit stuck at zero" caught by the range check (issue 17)
- Hand-over views: xschem symbols and schematics, LEF, Verilog-A models matching the extracted amplifier, CACE templates that run (issue 18)
- The whole receiver tile laid out, signed off with fill and density, and co-simulated after extraction (issue 19)
