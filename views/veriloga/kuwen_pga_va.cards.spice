* kuwen_pga_va model cards, one per case, fitted by `make views` (kuwen/views/pga_model.py) to build/results/rcx_kuwen_pga_ci.json
* use: N1 VDD VSS VIN OUT G0 G1 G2 G3 G4 kuwen_pga_va_<case>   (after pre_osdi kuwen_pga_va.osdi)
.model kuwen_pga_va_ff_-20 kuwen_pga_va g_unit=0.498604 f_hp=0.194189 gbw_eff=217847 cp_units=0 vout_dc=0.963069 v_lo=0.14828 dv_hi=0.149092 iq=9.75892e-06 r_out=1000
.model kuwen_pga_va_ss_85 kuwen_pga_va g_unit=0.498936 f_hp=1.44462 gbw_eff=250783 cp_units=0 vout_dc=0.863317 v_lo=0.190631 dv_hi=0.18229 iq=1.41054e-05 r_out=1000
.model kuwen_pga_va_tt_27 kuwen_pga_va g_unit=0.498772 f_hp=0.19726 gbw_eff=233011 cp_units=0 vout_dc=0.920237 v_lo=0.169354 dv_hi=0.166037 iq=1.17302e-05 r_out=1000
