* A subcircuit with the devices a comparator or a logic block brings (kit standard cells, a kit
* diode) beside the analog ones, written as Hdl21 writes a netlist: tests/test_views.py draws it
* as an xschem schematic and netlists it back.
.SUBCKT kuwen_gtest
+ VDD VSS A Y
xI0
+ A VSS VSS VDD VDD n1
+ sky130_fd_sc_hd__inv_1
xI1
+ n1 A VSS VSS VDD VDD Y
+ sky130_fd_sc_hd__nand2_1
xD0
+ VSS A
+ sky130_fd_pr__diode_pw2nd_05v5
+ area='0.5' perim='3'
xM0
+ Y A VSS VSS
+ sky130_fd_pr__nfet_01v8
+ w='1' l='0.5' nf='1' mult='2' m='2'
.ENDS
