# Hand-over views

Written by `make views` (kuwen/views/) from the blocks' own sources, never edited by hand; each is
checked when it is written, and again by `tests/test_views.py`.

| folder | what | from | checked by |
|---|---|---|---|
| `xschem/<cell>.sym` | symbol: the spec's pins in subcircuit order, inputs left, outputs right, power on top, ground below; the kit's subcircuit-symbol conventions | `blocks/<cell>/spec.yaml` `pins:` | pin names, directions and order against the spec |
| `xschem/kuwen_agc.sym` | the logic block's symbol (Verilog, co-simulated): no transistor schematic; pins in the Verilog module's order with the spec's directions | `blocks/kuwen_agc/rtl/kuwen_agc.v` and its spec | pin names, directions and order against the module's port list |
| `xschem/<cell>.sch` | schematic: every instance of the Hdl21 netlist as the kit's device symbol (`sky130_fd_pr/`, standard cells from `sky130_stdcells/`) or the used block's symbol, sizes as netlisted, a net label on each pin | the block's Hdl21 netlist | `xschem -n -s -q -x` with `xschem/xschemrc`, then netgen (kit setup) and a device-by-device count against the Hdl21 netlist |
| `xschem/xschemrc` | the kit's xschemrc, sourced where it lies, plus this folder | - | - |
| `lef/<cell>.lef` | abstract of each block's cell and of a cell placed on its own (`kuwen_compref`): Magic `lef write -hide -pinonly` of the signed-off GDS: the pins are the layout's port labels (metal and place), every other shape of a layer is obstruction | `build/layout/<cell>/<cell>.gds` | read back by KLayout: size against the GDS, each pin over the GDS label of the same name and metal |
| `veriloga/kuwen_amp_va.va`, `.cards.spice` | the amplifier's behavioural model (OSDI, OpenVAF) and one card per extracted case; pin CMFULL selects its Miller capacitance as the cell's does (high: the op-amp alone, unity-gain stable; low: the one square of the gain stage's loop) | the extracted amplifier's records (`build/results/rcx_kuwen_amp_ci.json`) | the cell's ac, swing and step benches on model and extracted netlist: fitted figures within 10 % (CMFULL high: supply, gain, GBW, phase margin, slew, swing, noise; CMFULL low: the stage loop's crossover, settling at the codes); the stage loop's phase margin printed beside, not fitted |
| `veriloga/kuwen_pga_va.va`, `.cards.spice` | the gain stage's model for system simulation (gain bits G0..G5, AC coupling, gain n/2, band corners, the same low-pass corner at every code, swing) | the gain stage's records | the stage's ac bench on the model |

Use the symbols: `xschem --rcfile views/xschem/xschemrc views/xschem/kuwen_pga.sch`. Use a model
in ngspice: `pre_osdi kuwen_amp_va.osdi` (compile with `openvaf views/veriloga/kuwen_amp_va.va`),
`.include views/veriloga/kuwen_amp_va.cards.spice`, `N1 VDD VSS INP INN OUT IBIAS CMFULL kuwen_amp_va_tt_27`
(CMFULL on VDD for the op-amp alone, on VSS inside a gain stage).
The model and CACE comparisons of the last `make views` are in `reports/views.md`.
