* kuwen_pga_va model cards, one per case, fitted by `make views` (kuwen/views/pga_model.py) to build/results/schematic_kuwen_pga_tt.json
* use: N1 VDD VSS VIN OUT G0 G1 G2 G3 G4 kuwen_pga_va_<case>   (after pre_osdi kuwen_pga_va.osdi)
.model kuwen_pga_va_tt_27 kuwen_pga_va g_unit=0.498671 f_hp=0.201825 gbw_eff=240592 cp_units=0 vout_dc=0.921036 v_lo=0.169354 dv_hi=0.166037 iq=1.17251e-05 r_out=1000
