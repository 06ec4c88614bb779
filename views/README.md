# Hand-over views

Written by `make views` (kuwen/views/) from the blocks' own sources, never edited by hand; each is
checked when it is written, and again by `tests/test_views.py`.

| folder | what | from | checked by |
|---|---|---|---|
| `xschem/<cell>.sym` | symbol: the spec's pins in subcircuit order, inputs left, outputs right, power on top, ground below; the kit's subcircuit-symbol conventions | `blocks/<cell>/spec.yaml` `pins:` | pin names, directions and order against the spec |
| `xschem/<cell>.sch` | schematic: every instance of the Hdl21 netlist as the kit's device symbol (`sky130_fd_pr/`, standard cells from `sky130_stdcells/`) or the used block's symbol, sizes as netlisted, a net label on each pin | the block's Hdl21 netlist | `xschem -n -s -q -x` with `xschem/xschemrc`, then netgen (kit setup) and a device-by-device count against the Hdl21 netlist |
| `xschem/xschemrc` | the kit's xschemrc, sourced where it lies, plus this folder | - | - |
| `lef/<cell>.lef` | abstract: Magic `lef write -hide -pinonly` of the signed-off GDS: the pins are the layout's port labels (metal and place), every other shape of a layer is obstruction | `build/layout/<cell>/<cell>.gds` | read back by KLayout: size against the GDS, each pin over the GDS label of the same name and metal |
| `veriloga/kuwen_amp_va.va`, `.cards.spice` | the amplifier's behavioural model (OSDI, OpenVAF) and one card per extracted case | the extracted amplifier's records (`build/results/rcx_kuwen_amp_ci.json`) | the cell's ac, swing and step benches on model and extracted netlist: fitted figures within 10 % |
| `veriloga/kuwen_pga_va.va`, `.cards.spice` | the gain stage's model for system simulation (gain bits, AC coupling, gain n/2, band corners, swing) | the gain stage's records | the stage's ac bench on the model |

Use the symbols: `xschem --rcfile views/xschem/xschemrc views/xschem/kuwen_pga.sch`. Use a model
in ngspice: `pre_osdi kuwen_amp_va.osdi` (compile with `openvaf views/veriloga/kuwen_amp_va.va`),
`.include views/veriloga/kuwen_amp_va.cards.spice`, `N1 VDD VSS INP INN OUT IBIAS kuwen_amp_va_tt_27`.
The model and CACE comparisons of the last `make views` are in `reports/views.md`.
