* kuwen_amp_va model cards, one per case, fitted by `make views` (kuwen/views/amp_model.py) to build/results/rcx_kuwen_amp_ci.json
* use: N1 VDD VSS INP INN OUT IBIAS CMFULL kuwen_amp_va_<case>   (after pre_osdi kuwen_amp_va.osdi)
.model kuwen_amp_va_ff_-20 kuwen_amp_va ib_nom=5e-07 vb_nom=0.6 iq=8.60374e-06 gm1=4.36413e-06 r1=1.60942e+08 c1=5.29968e-13 cm=2e-12 cm_lo=1.77204e-13 gm2=9.9418e-05 ro=1.00585e+06 i1_up=4.35305e-07 i1_dn=4.56174e-07 v_lo=0.11633 dv_hi=0.117223 v_s=0.03 vn_w=5.75227e-08 fc_n=2029.82 cin=0
.model kuwen_amp_va_ss-rhch_-20 kuwen_amp_va ib_nom=5e-07 vb_nom=0.6 iq=8.4171e-06 gm1=3.93097e-06 r1=1.76447e+08 c1=4.98826e-13 cm=2e-12 cm_lo=1.75436e-13 gm2=0.000102588 ro=974770 i1_up=3.72464e-07 i1_dn=4.05264e-07 v_lo=0.115992 dv_hi=0.117833 v_s=0.03 vn_w=5.60631e-08 fc_n=2009.59 cin=0
.model kuwen_amp_va_ss_85 kuwen_amp_va ib_nom=5e-07 vb_nom=0.6 iq=8.62844e-06 gm1=3.79174e-06 r1=1.95365e+08 c1=5.53779e-13 cm=2e-12 cm_lo=1.78209e-13 gm2=8.17621e-05 ro=1.22306e+06 i1_up=4.33541e-07 i1_dn=4.62647e-07 v_lo=0.159936 dv_hi=0.150848 v_s=0.03 vn_w=7.29066e-08 fc_n=1256.7 cin=0
.model kuwen_amp_va_tt_27 kuwen_amp_va ib_nom=5e-07 vb_nom=0.6 iq=8.62567e-06 gm1=4.03611e-06 r1=1.78931e+08 c1=5.39627e-13 cm=2e-12 cm_lo=1.77405e-13 gm2=9.13799e-05 ro=1.09433e+06 i1_up=4.35158e-07 i1_dn=4.59295e-07 v_lo=0.137092 dv_hi=0.133676 v_s=0.03 vn_w=6.49765e-08 fc_n=1615.54 cin=0
