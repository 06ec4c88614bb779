v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=VIN}
C {opin.sym} -200 120 0 0 {name=p3 lab=OUT}
C {ipin.sym} -200 160 0 0 {name=p4 lab=G0}
C {ipin.sym} -200 200 0 0 {name=p5 lab=G1}
C {ipin.sym} -200 240 0 0 {name=p6 lab=G2}
C {ipin.sym} -200 280 0 0 {name=p7 lab=G3}
C {ipin.sym} -200 320 0 0 {name=p8 lab=G4}
C {kuwen_ptat.sym} 200 0 0 0 {name=xXBIAS}
C {lab_pin.sym} 200 -60 0 0 {name=l0_VDD lab=VDD}
C {lab_pin.sym} 200 40 0 0 {name=l0_VSS lab=VSS}
C {lab_pin.sym} 340 -20 0 1 {name=l0_IOUT lab=ibias}
C {lab_pin.sym} 340 0 0 1 {name=l0_IVCM lab=vcm}
C {sky130_fd_pr/res_xhigh_po.sym} 520 0 0 0 {name=RV0 W=0.35 L=58 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 520 30 0 0 {name=l1_M lab=vcm}
C {lab_pin.sym} 520 -30 0 0 {name=l1_P lab=vdio}
C {lab_pin.sym} 500 0 0 0 {name=l1_B lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 840 0 0 0 {name=QV_0 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l2_collector lab=VSS}
C {lab_pin.sym} 820 0 0 0 {name=l2_base lab=VSS}
C {lab_pin.sym} 860 -30 0 1 {name=l2_emitter lab=vdio}
C {sky130_fd_pr/pnp_05v5.sym} 1160 0 0 0 {name=QV_1 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l3_collector lab=VSS}
C {lab_pin.sym} 1140 0 0 0 {name=l3_base lab=VSS}
C {lab_pin.sym} 1180 -30 0 1 {name=l3_emitter lab=vdio}
C {sky130_fd_pr/pnp_05v5.sym} 1480 0 0 0 {name=QV_2 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 1500 30 0 1 {name=l4_collector lab=VSS}
C {lab_pin.sym} 1460 0 0 0 {name=l4_base lab=VSS}
C {lab_pin.sym} 1500 -30 0 1 {name=l4_emitter lab=vdio}
C {sky130_fd_pr/pnp_05v5.sym} 1800 0 0 0 {name=QV_3 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l5_collector lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l5_base lab=VSS}
C {lab_pin.sym} 1820 -30 0 1 {name=l5_emitter lab=vdio}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 0 0 0 {name=CD0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l6_c0 lab=vcm}
C {lab_pin.sym} 2120 30 0 0 {name=l6_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 0 0 0 {name=CD1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 -30 0 0 {name=l7_c0 lab=vcm}
C {lab_pin.sym} 2440 30 0 0 {name=l7_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 240 0 0 {name=CD2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 210 0 0 {name=l8_c0 lab=vcm}
C {lab_pin.sym} 200 270 0 0 {name=l8_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 240 0 0 {name=CD3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l9_c0 lab=vcm}
C {lab_pin.sym} 520 270 0 0 {name=l9_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 240 0 0 {name=CD4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 210 0 0 {name=l10_c0 lab=vcm}
C {lab_pin.sym} 840 270 0 0 {name=l10_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 240 0 0 {name=CD5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 0 {name=l11_c0 lab=vcm}
C {lab_pin.sym} 1160 270 0 0 {name=l11_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 240 0 0 {name=CD6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 210 0 0 {name=l12_c0 lab=vcm}
C {lab_pin.sym} 1480 270 0 0 {name=l12_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 240 0 0 {name=CD7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=l13_c0 lab=vcm}
C {lab_pin.sym} 1800 270 0 0 {name=l13_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 240 0 0 {name=CD8 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 210 0 0 {name=l14_c0 lab=vcm}
C {lab_pin.sym} 2120 270 0 0 {name=l14_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 240 0 0 {name=CD9 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 210 0 0 {name=l15_c0 lab=vcm}
C {lab_pin.sym} 2440 270 0 0 {name=l15_c1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MRV0 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l16_D lab=vcmx}
C {lab_pin.sym} 180 480 0 0 {name=l16_G lab=vcmx}
C {lab_pin.sym} 220 450 0 1 {name=l16_S lab=vcm}
C {lab_pin.sym} 220 480 0 1 {name=l16_B lab=vcmx}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MRV1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l17_D lab=vcmx}
C {lab_pin.sym} 500 480 0 0 {name=l17_G lab=vcmx}
C {lab_pin.sym} 540 450 0 1 {name=l17_S lab=vcmf}
C {lab_pin.sym} 540 480 0 1 {name=l17_B lab=vcmx}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 480 0 0 {name=CV0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 450 0 0 {name=l18_c0 lab=vcmf}
C {lab_pin.sym} 840 510 0 0 {name=l18_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 480 0 0 {name=CV1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 450 0 0 {name=l19_c0 lab=vcmf}
C {lab_pin.sym} 1160 510 0 0 {name=l19_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 480 0 0 {name=CV2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l20_c0 lab=vcmf}
C {lab_pin.sym} 1480 510 0 0 {name=l20_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=CV3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l21_c0 lab=vcmf}
C {lab_pin.sym} 1800 510 0 0 {name=l21_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 480 0 0 {name=CV4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l22_c0 lab=vcmf}
C {lab_pin.sym} 2120 510 0 0 {name=l22_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 480 0 0 {name=CV5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 450 0 0 {name=l23_c0 lab=vcmf}
C {lab_pin.sym} 2440 510 0 0 {name=l23_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=CV6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l24_c0 lab=vcmf}
C {lab_pin.sym} 200 750 0 0 {name=l24_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=CV7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l25_c0 lab=vcmf}
C {lab_pin.sym} 520 750 0 0 {name=l25_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 720 0 0 {name=CV8 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 690 0 0 {name=l26_c0 lab=vcmf}
C {lab_pin.sym} 840 750 0 0 {name=l26_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 720 0 0 {name=CV9 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 690 0 0 {name=l27_c0 lab=vcmf}
C {lab_pin.sym} 1160 750 0 0 {name=l27_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 720 0 0 {name=CV10 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l28_c0 lab=vcmf}
C {lab_pin.sym} 1480 750 0 0 {name=l28_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 720 0 0 {name=CV11 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=l29_c0 lab=vcmf}
C {lab_pin.sym} 1800 750 0 0 {name=l29_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 720 0 0 {name=CV12 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l30_c0 lab=vcmf}
C {lab_pin.sym} 2120 750 0 0 {name=l30_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 720 0 0 {name=CV13 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 690 0 0 {name=l31_c0 lab=vcmf}
C {lab_pin.sym} 2440 750 0 0 {name=l31_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 960 0 0 {name=CV14 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 930 0 0 {name=l32_c0 lab=vcmf}
C {lab_pin.sym} 200 990 0 0 {name=l32_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 960 0 0 {name=CV15 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l33_c0 lab=vcmf}
C {lab_pin.sym} 520 990 0 0 {name=l33_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 960 0 0 {name=CV16 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 930 0 0 {name=l34_c0 lab=vcmf}
C {lab_pin.sym} 840 990 0 0 {name=l34_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 960 0 0 {name=CV17 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 930 0 0 {name=l35_c0 lab=vcmf}
C {lab_pin.sym} 1160 990 0 0 {name=l35_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 960 0 0 {name=CV18 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 930 0 0 {name=l36_c0 lab=vcmf}
C {lab_pin.sym} 1480 990 0 0 {name=l36_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 960 0 0 {name=CV19 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l37_c0 lab=vcmf}
C {lab_pin.sym} 1800 990 0 0 {name=l37_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 960 0 0 {name=CV20 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l38_c0 lab=vcmf}
C {lab_pin.sym} 2120 990 0 0 {name=l38_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 960 0 0 {name=CV21 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 930 0 0 {name=l39_c0 lab=vcmf}
C {lab_pin.sym} 2440 990 0 0 {name=l39_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CV22 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l40_c0 lab=vcmf}
C {lab_pin.sym} 200 1230 0 0 {name=l40_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1200 0 0 {name=CV23 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l41_c0 lab=vcmf}
C {lab_pin.sym} 520 1230 0 0 {name=l41_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1200 0 0 {name=CV24 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1170 0 0 {name=l42_c0 lab=vcmf}
C {lab_pin.sym} 840 1230 0 0 {name=l42_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1200 0 0 {name=CV25 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 1170 0 0 {name=l43_c0 lab=vcmf}
C {lab_pin.sym} 1160 1230 0 0 {name=l43_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1200 0 0 {name=CV26 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1170 0 0 {name=l44_c0 lab=vcmf}
C {lab_pin.sym} 1480 1230 0 0 {name=l44_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1200 0 0 {name=CV27 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1170 0 0 {name=l45_c0 lab=vcmf}
C {lab_pin.sym} 1800 1230 0 0 {name=l45_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1200 0 0 {name=CV28 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l46_c0 lab=vcmf}
C {lab_pin.sym} 2120 1230 0 0 {name=l46_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1200 0 0 {name=CV29 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 1170 0 0 {name=l47_c0 lab=vcmf}
C {lab_pin.sym} 2440 1230 0 0 {name=l47_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1440 0 0 {name=CV30 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1410 0 0 {name=l48_c0 lab=vcmf}
C {lab_pin.sym} 200 1470 0 0 {name=l48_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1440 0 0 {name=CV31 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1410 0 0 {name=l49_c0 lab=vcmf}
C {lab_pin.sym} 520 1470 0 0 {name=l49_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1440 0 0 {name=CV32 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1410 0 0 {name=l50_c0 lab=vcmf}
C {lab_pin.sym} 840 1470 0 0 {name=l50_c1 lab=VSS}
C {kuwen_amp.sym} 1160 1440 0 0 {name=xXAMP}
C {lab_pin.sym} 1160 1380 0 0 {name=l51_VDD lab=VDD}
C {lab_pin.sym} 1160 1500 0 0 {name=l51_VSS lab=VSS}
C {lab_pin.sym} 1000 1420 0 0 {name=l51_INP lab=vcmf}
C {lab_pin.sym} 1000 1440 0 0 {name=l51_INN lab=sum}
C {lab_pin.sym} 1320 1420 0 1 {name=l51_OUT lab=OUT}
C {lab_pin.sym} 1000 1460 0 0 {name=l51_IBIAS lab=ibias}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1440 0 0 {name=CF0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1410 0 0 {name=l52_c0 lab=sum}
C {lab_pin.sym} 1480 1470 0 0 {name=l52_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1440 0 0 {name=CF1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 0 {name=l53_c0 lab=sum}
C {lab_pin.sym} 1800 1470 0 0 {name=l53_c1 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1440 0 0 {name=MR0 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1470 0 1 {name=l54_D lab=pr1}
C {lab_pin.sym} 2100 1440 0 0 {name=l54_G lab=pr1}
C {lab_pin.sym} 2140 1410 0 1 {name=l54_S lab=sum}
C {lab_pin.sym} 2140 1440 0 1 {name=l54_B lab=pr1}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1440 0 0 {name=MR1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1470 0 1 {name=l55_D lab=pr1}
C {lab_pin.sym} 2420 1440 0 0 {name=l55_G lab=pr1}
C {lab_pin.sym} 2460 1410 0 1 {name=l55_S lab=pr2}
C {lab_pin.sym} 2460 1440 0 1 {name=l55_B lab=pr1}
C {sky130_fd_pr/pfet_01v8.sym} 200 1680 0 0 {name=MR2 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1710 0 1 {name=l56_D lab=pr3}
C {lab_pin.sym} 180 1680 0 0 {name=l56_G lab=pr3}
C {lab_pin.sym} 220 1650 0 1 {name=l56_S lab=pr2}
C {lab_pin.sym} 220 1680 0 1 {name=l56_B lab=pr3}
C {sky130_fd_pr/pfet_01v8.sym} 520 1680 0 0 {name=MR3 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1710 0 1 {name=l57_D lab=pr3}
C {lab_pin.sym} 500 1680 0 0 {name=l57_G lab=pr3}
C {lab_pin.sym} 540 1650 0 1 {name=l57_S lab=OUT}
C {lab_pin.sym} 540 1680 0 1 {name=l57_B lab=pr3}
C {sky130_fd_pr/nfet_01v8.sym} 840 1680 0 0 {name=MI0N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1650 0 1 {name=l58_D lab=g0b}
C {lab_pin.sym} 820 1680 0 0 {name=l58_G lab=G0}
C {lab_pin.sym} 860 1710 0 1 {name=l58_S lab=VSS}
C {lab_pin.sym} 860 1680 0 1 {name=l58_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1680 0 0 {name=MI0P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1710 0 1 {name=l59_D lab=g0b}
C {lab_pin.sym} 1140 1680 0 0 {name=l59_G lab=G0}
C {lab_pin.sym} 1180 1650 0 1 {name=l59_S lab=VDD}
C {lab_pin.sym} 1180 1680 0 1 {name=l59_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1680 0 0 {name=MS0N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1650 0 1 {name=l60_D lab=bot0}
C {lab_pin.sym} 1460 1680 0 0 {name=l60_G lab=G0}
C {lab_pin.sym} 1500 1710 0 1 {name=l60_S lab=VIN}
C {lab_pin.sym} 1500 1680 0 1 {name=l60_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1680 0 0 {name=MS0P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1710 0 1 {name=l61_D lab=bot0}
C {lab_pin.sym} 1780 1680 0 0 {name=l61_G lab=g0b}
C {lab_pin.sym} 1820 1650 0 1 {name=l61_S lab=VIN}
C {lab_pin.sym} 1820 1680 0 1 {name=l61_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 1680 0 0 {name=MC0N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1650 0 1 {name=l62_D lab=bot0}
C {lab_pin.sym} 2100 1680 0 0 {name=l62_G lab=g0b}
C {lab_pin.sym} 2140 1710 0 1 {name=l62_S lab=vcm}
C {lab_pin.sym} 2140 1680 0 1 {name=l62_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 1680 0 0 {name=MC0P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 1710 0 1 {name=l63_D lab=bot0}
C {lab_pin.sym} 2420 1680 0 0 {name=l63_G lab=G0}
C {lab_pin.sym} 2460 1650 0 1 {name=l63_S lab=vcm}
C {lab_pin.sym} 2460 1680 0 1 {name=l63_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1920 0 0 {name=CI0_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1890 0 0 {name=l64_c0 lab=sum}
C {lab_pin.sym} 200 1950 0 0 {name=l64_c1 lab=bot0}
C {sky130_fd_pr/nfet_01v8.sym} 520 1920 0 0 {name=MI1N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1890 0 1 {name=l65_D lab=g1b}
C {lab_pin.sym} 500 1920 0 0 {name=l65_G lab=G1}
C {lab_pin.sym} 540 1950 0 1 {name=l65_S lab=VSS}
C {lab_pin.sym} 540 1920 0 1 {name=l65_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1920 0 0 {name=MI1P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1950 0 1 {name=l66_D lab=g1b}
C {lab_pin.sym} 820 1920 0 0 {name=l66_G lab=G1}
C {lab_pin.sym} 860 1890 0 1 {name=l66_S lab=VDD}
C {lab_pin.sym} 860 1920 0 1 {name=l66_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1920 0 0 {name=MS1N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1890 0 1 {name=l67_D lab=bot1}
C {lab_pin.sym} 1140 1920 0 0 {name=l67_G lab=G1}
C {lab_pin.sym} 1180 1950 0 1 {name=l67_S lab=VIN}
C {lab_pin.sym} 1180 1920 0 1 {name=l67_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1920 0 0 {name=MS1P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1950 0 1 {name=l68_D lab=bot1}
C {lab_pin.sym} 1460 1920 0 0 {name=l68_G lab=g1b}
C {lab_pin.sym} 1500 1890 0 1 {name=l68_S lab=VIN}
C {lab_pin.sym} 1500 1920 0 1 {name=l68_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1920 0 0 {name=MC1N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1890 0 1 {name=l69_D lab=bot1}
C {lab_pin.sym} 1780 1920 0 0 {name=l69_G lab=g1b}
C {lab_pin.sym} 1820 1950 0 1 {name=l69_S lab=vcm}
C {lab_pin.sym} 1820 1920 0 1 {name=l69_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 1920 0 0 {name=MC1P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 1950 0 1 {name=l70_D lab=bot1}
C {lab_pin.sym} 2100 1920 0 0 {name=l70_G lab=G1}
C {lab_pin.sym} 2140 1890 0 1 {name=l70_S lab=vcm}
C {lab_pin.sym} 2140 1920 0 1 {name=l70_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1920 0 0 {name=CI1_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 1890 0 0 {name=l71_c0 lab=sum}
C {lab_pin.sym} 2440 1950 0 0 {name=l71_c1 lab=bot1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2160 0 0 {name=CI1_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2130 0 0 {name=l72_c0 lab=sum}
C {lab_pin.sym} 200 2190 0 0 {name=l72_c1 lab=bot1}
C {sky130_fd_pr/nfet_01v8.sym} 520 2160 0 0 {name=MI2N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2130 0 1 {name=l73_D lab=g2b}
C {lab_pin.sym} 500 2160 0 0 {name=l73_G lab=G2}
C {lab_pin.sym} 540 2190 0 1 {name=l73_S lab=VSS}
C {lab_pin.sym} 540 2160 0 1 {name=l73_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 2160 0 0 {name=MI2P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2190 0 1 {name=l74_D lab=g2b}
C {lab_pin.sym} 820 2160 0 0 {name=l74_G lab=G2}
C {lab_pin.sym} 860 2130 0 1 {name=l74_S lab=VDD}
C {lab_pin.sym} 860 2160 0 1 {name=l74_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2160 0 0 {name=MS2N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2130 0 1 {name=l75_D lab=bot2}
C {lab_pin.sym} 1140 2160 0 0 {name=l75_G lab=G2}
C {lab_pin.sym} 1180 2190 0 1 {name=l75_S lab=VIN}
C {lab_pin.sym} 1180 2160 0 1 {name=l75_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2160 0 0 {name=MS2P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2190 0 1 {name=l76_D lab=bot2}
C {lab_pin.sym} 1460 2160 0 0 {name=l76_G lab=g2b}
C {lab_pin.sym} 1500 2130 0 1 {name=l76_S lab=VIN}
C {lab_pin.sym} 1500 2160 0 1 {name=l76_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2160 0 0 {name=MC2N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2130 0 1 {name=l77_D lab=bot2}
C {lab_pin.sym} 1780 2160 0 0 {name=l77_G lab=g2b}
C {lab_pin.sym} 1820 2190 0 1 {name=l77_S lab=vcm}
C {lab_pin.sym} 1820 2160 0 1 {name=l77_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2160 0 0 {name=MC2P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 2190 0 1 {name=l78_D lab=bot2}
C {lab_pin.sym} 2100 2160 0 0 {name=l78_G lab=G2}
C {lab_pin.sym} 2140 2130 0 1 {name=l78_S lab=vcm}
C {lab_pin.sym} 2140 2160 0 1 {name=l78_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 2160 0 0 {name=CI2_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 2130 0 0 {name=l79_c0 lab=sum}
C {lab_pin.sym} 2440 2190 0 0 {name=l79_c1 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2400 0 0 {name=CI2_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l80_c0 lab=sum}
C {lab_pin.sym} 200 2430 0 0 {name=l80_c1 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2400 0 0 {name=CI2_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l81_c0 lab=sum}
C {lab_pin.sym} 520 2430 0 0 {name=l81_c1 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2400 0 0 {name=CI2_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l82_c0 lab=sum}
C {lab_pin.sym} 840 2430 0 0 {name=l82_c1 lab=bot2}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2400 0 0 {name=MI3N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2370 0 1 {name=l83_D lab=g3b}
C {lab_pin.sym} 1140 2400 0 0 {name=l83_G lab=G3}
C {lab_pin.sym} 1180 2430 0 1 {name=l83_S lab=VSS}
C {lab_pin.sym} 1180 2400 0 1 {name=l83_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2400 0 0 {name=MI3P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2430 0 1 {name=l84_D lab=g3b}
C {lab_pin.sym} 1460 2400 0 0 {name=l84_G lab=G3}
C {lab_pin.sym} 1500 2370 0 1 {name=l84_S lab=VDD}
C {lab_pin.sym} 1500 2400 0 1 {name=l84_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2400 0 0 {name=MS3N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2370 0 1 {name=l85_D lab=bot3}
C {lab_pin.sym} 1780 2400 0 0 {name=l85_G lab=G3}
C {lab_pin.sym} 1820 2430 0 1 {name=l85_S lab=VIN}
C {lab_pin.sym} 1820 2400 0 1 {name=l85_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2400 0 0 {name=MS3P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 2430 0 1 {name=l86_D lab=bot3}
C {lab_pin.sym} 2100 2400 0 0 {name=l86_G lab=g3b}
C {lab_pin.sym} 2140 2370 0 1 {name=l86_S lab=VIN}
C {lab_pin.sym} 2140 2400 0 1 {name=l86_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2400 0 0 {name=MC3N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2370 0 1 {name=l87_D lab=bot3}
C {lab_pin.sym} 2420 2400 0 0 {name=l87_G lab=g3b}
C {lab_pin.sym} 2460 2430 0 1 {name=l87_S lab=vcm}
C {lab_pin.sym} 2460 2400 0 1 {name=l87_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2640 0 0 {name=MC3P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l88_D lab=bot3}
C {lab_pin.sym} 180 2640 0 0 {name=l88_G lab=G3}
C {lab_pin.sym} 220 2610 0 1 {name=l88_S lab=vcm}
C {lab_pin.sym} 220 2640 0 1 {name=l88_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2640 0 0 {name=CI3_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 2610 0 0 {name=l89_c0 lab=sum}
C {lab_pin.sym} 520 2670 0 0 {name=l89_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2640 0 0 {name=CI3_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 2610 0 0 {name=l90_c0 lab=sum}
C {lab_pin.sym} 840 2670 0 0 {name=l90_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 2640 0 0 {name=CI3_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 2610 0 0 {name=l91_c0 lab=sum}
C {lab_pin.sym} 1160 2670 0 0 {name=l91_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 2640 0 0 {name=CI3_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 2610 0 0 {name=l92_c0 lab=sum}
C {lab_pin.sym} 1480 2670 0 0 {name=l92_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2640 0 0 {name=CI3_4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 2610 0 0 {name=l93_c0 lab=sum}
C {lab_pin.sym} 1800 2670 0 0 {name=l93_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 2640 0 0 {name=CI3_5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 2610 0 0 {name=l94_c0 lab=sum}
C {lab_pin.sym} 2120 2670 0 0 {name=l94_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 2640 0 0 {name=CI3_6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 2610 0 0 {name=l95_c0 lab=sum}
C {lab_pin.sym} 2440 2670 0 0 {name=l95_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2880 0 0 {name=CI3_7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2850 0 0 {name=l96_c0 lab=sum}
C {lab_pin.sym} 200 2910 0 0 {name=l96_c1 lab=bot3}
C {sky130_fd_pr/nfet_01v8.sym} 520 2880 0 0 {name=MI4N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2850 0 1 {name=l97_D lab=g4b}
C {lab_pin.sym} 500 2880 0 0 {name=l97_G lab=G4}
C {lab_pin.sym} 540 2910 0 1 {name=l97_S lab=VSS}
C {lab_pin.sym} 540 2880 0 1 {name=l97_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 2880 0 0 {name=MI4P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2910 0 1 {name=l98_D lab=g4b}
C {lab_pin.sym} 820 2880 0 0 {name=l98_G lab=G4}
C {lab_pin.sym} 860 2850 0 1 {name=l98_S lab=VDD}
C {lab_pin.sym} 860 2880 0 1 {name=l98_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2880 0 0 {name=MS4N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2850 0 1 {name=l99_D lab=bot4}
C {lab_pin.sym} 1140 2880 0 0 {name=l99_G lab=G4}
C {lab_pin.sym} 1180 2910 0 1 {name=l99_S lab=VIN}
C {lab_pin.sym} 1180 2880 0 1 {name=l99_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 2880 0 0 {name=MS4P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2910 0 1 {name=l100_D lab=bot4}
C {lab_pin.sym} 1460 2880 0 0 {name=l100_G lab=g4b}
C {lab_pin.sym} 1500 2850 0 1 {name=l100_S lab=VIN}
C {lab_pin.sym} 1500 2880 0 1 {name=l100_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2880 0 0 {name=MC4N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2850 0 1 {name=l101_D lab=bot4}
C {lab_pin.sym} 1780 2880 0 0 {name=l101_G lab=g4b}
C {lab_pin.sym} 1820 2910 0 1 {name=l101_S lab=vcm}
C {lab_pin.sym} 1820 2880 0 1 {name=l101_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2880 0 0 {name=MC4P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 2910 0 1 {name=l102_D lab=bot4}
C {lab_pin.sym} 2100 2880 0 0 {name=l102_G lab=G4}
C {lab_pin.sym} 2140 2850 0 1 {name=l102_S lab=vcm}
C {lab_pin.sym} 2140 2880 0 1 {name=l102_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 2880 0 0 {name=CI4_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 2850 0 0 {name=l103_c0 lab=sum}
C {lab_pin.sym} 2440 2910 0 0 {name=l103_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3120 0 0 {name=CI4_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 3090 0 0 {name=l104_c0 lab=sum}
C {lab_pin.sym} 200 3150 0 0 {name=l104_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3120 0 0 {name=CI4_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 3090 0 0 {name=l105_c0 lab=sum}
C {lab_pin.sym} 520 3150 0 0 {name=l105_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3120 0 0 {name=CI4_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 3090 0 0 {name=l106_c0 lab=sum}
C {lab_pin.sym} 840 3150 0 0 {name=l106_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 3120 0 0 {name=CI4_4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 3090 0 0 {name=l107_c0 lab=sum}
C {lab_pin.sym} 1160 3150 0 0 {name=l107_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 3120 0 0 {name=CI4_5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 3090 0 0 {name=l108_c0 lab=sum}
C {lab_pin.sym} 1480 3150 0 0 {name=l108_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3120 0 0 {name=CI4_6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 3090 0 0 {name=l109_c0 lab=sum}
C {lab_pin.sym} 1800 3150 0 0 {name=l109_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 3120 0 0 {name=CI4_7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 3090 0 0 {name=l110_c0 lab=sum}
C {lab_pin.sym} 2120 3150 0 0 {name=l110_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 3120 0 0 {name=CI4_8 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 3090 0 0 {name=l111_c0 lab=sum}
C {lab_pin.sym} 2440 3150 0 0 {name=l111_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3360 0 0 {name=CI4_9 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 3330 0 0 {name=l112_c0 lab=sum}
C {lab_pin.sym} 200 3390 0 0 {name=l112_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3360 0 0 {name=CI4_10 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 3330 0 0 {name=l113_c0 lab=sum}
C {lab_pin.sym} 520 3390 0 0 {name=l113_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3360 0 0 {name=CI4_11 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 3330 0 0 {name=l114_c0 lab=sum}
C {lab_pin.sym} 840 3390 0 0 {name=l114_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 3360 0 0 {name=CI4_12 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 3330 0 0 {name=l115_c0 lab=sum}
C {lab_pin.sym} 1160 3390 0 0 {name=l115_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 3360 0 0 {name=CI4_13 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 3330 0 0 {name=l116_c0 lab=sum}
C {lab_pin.sym} 1480 3390 0 0 {name=l116_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3360 0 0 {name=CI4_14 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 3330 0 0 {name=l117_c0 lab=sum}
C {lab_pin.sym} 1800 3390 0 0 {name=l117_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 3360 0 0 {name=CI4_15 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 3330 0 0 {name=l118_c0 lab=sum}
C {lab_pin.sym} 2120 3390 0 0 {name=l118_c1 lab=bot4}
