* kuwen_amp_va model cards, one per extracted case, fitted by `make views` (kuwen/views/amp_model.py) to build/results/sch_h18_kuwen_amp.json
* use: N1 VDD VSS INP INN OUT IBIAS kuwen_amp_va_<case>   (after pre_osdi kuwen_amp_va.osdi)
.model kuwen_amp_va_tt_27 kuwen_amp_va ib_nom=5e-07 vb_nom=0.6 iq=8.62528e-06 gm1=3.86361e-06 r1=1.87866e+08 c1=2e-13 cm=2e-12 gm2=7.63168e-05 ro=1.31033e+06 i1_up=4.29119e-07 i1_dn=4.43498e-07 v_lo=0.136965 dv_hi=0.133681 v_s=0.03 vn_in=6.99991e-08
