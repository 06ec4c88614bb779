* kuwen_amp_va model cards, one per case, fitted by `make views` (kuwen/views/amp_model.py) to build/results/rcx_kuwen_amp_ci.json
* use: N1 VDD VSS INP INN OUT IBIAS kuwen_amp_va_<case>   (after pre_osdi kuwen_amp_va.osdi)
.model kuwen_amp_va_ff_-20 kuwen_amp_va ib_nom=5e-07 vb_nom=0.6 iq=8.60367e-06 gm1=4.19681e-06 r1=1.68018e+08 c1=2e-13 cm=2e-12 gm2=8.18371e-05 ro=1.22194e+06 i1_up=4.23127e-07 i1_dn=4.40604e-07 v_lo=0.116329 dv_hi=0.11707 v_s=0.03 vn_w=5.76046e-08 fc_n=2024.57 cin=5.78022e-13
.model kuwen_amp_va_ss_85 kuwen_amp_va ib_nom=5e-07 vb_nom=0.6 iq=8.62853e-06 gm1=3.64743e-06 r1=2.04058e+08 c1=2e-13 cm=2e-12 gm2=6.53624e-05 ro=1.52993e+06 i1_up=4.22872e-07 i1_dn=4.47161e-07 v_lo=0.160256 dv_hi=0.151148 v_s=0.03 vn_w=7.30246e-08 fc_n=1251.15 cin=6.223e-13
.model kuwen_amp_va_tt_27 kuwen_amp_va ib_nom=5e-07 vb_nom=0.6 iq=8.62575e-06 gm1=3.88243e-06 r1=1.86815e+08 c1=2e-13 cm=2e-12 gm2=7.42136e-05 ro=1.34746e+06 i1_up=4.23598e-07 i1_dn=4.43751e-07 v_lo=0.137269 dv_hi=0.133799 v_s=0.03 vn_w=6.50763e-08 fc_n=1610.06 cin=5.93328e-13
