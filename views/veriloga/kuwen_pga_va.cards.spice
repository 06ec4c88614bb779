* kuwen_pga_va model cards, one per case, fitted by `make views` (kuwen/views/pga_model.py) to build/results/rcx_ci_kuwen_pga_tt.json
* use: N1 VDD VSS VIN OUT G0 G1 G2 G3 G4 G5 kuwen_pga_va_<case>   (after pre_osdi kuwen_pga_va.osdi)
.model kuwen_pga_va_tt_27 kuwen_pga_va g_unit=0.491507 g_off=0.0234284 f_hp=0.191281 f_lp=113107 vout_dc=0.90035 v_lo=0.169361 dv_hi=0.166044 iq=1.19502e-05 r_out=1000
