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
C {ipin.sym} -200 360 0 0 {name=p9 lab=G5}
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
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1440 0 0 {name=CV33 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 1410 0 0 {name=l51_c0 lab=vcmf}
C {lab_pin.sym} 1160 1470 0 0 {name=l51_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1440 0 0 {name=CV34 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1410 0 0 {name=l52_c0 lab=vcmf}
C {lab_pin.sym} 1480 1470 0 0 {name=l52_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1440 0 0 {name=CV35 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 0 {name=l53_c0 lab=vcmf}
C {lab_pin.sym} 1800 1470 0 0 {name=l53_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1440 0 0 {name=CV36 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 0 {name=l54_c0 lab=vcmf}
C {lab_pin.sym} 2120 1470 0 0 {name=l54_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1440 0 0 {name=CV37 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 1410 0 0 {name=l55_c0 lab=vcmf}
C {lab_pin.sym} 2440 1470 0 0 {name=l55_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1680 0 0 {name=CV38 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1650 0 0 {name=l56_c0 lab=vcmf}
C {lab_pin.sym} 200 1710 0 0 {name=l56_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1680 0 0 {name=CV39 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1650 0 0 {name=l57_c0 lab=vcmf}
C {lab_pin.sym} 520 1710 0 0 {name=l57_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1680 0 0 {name=CV40 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1650 0 0 {name=l58_c0 lab=vcmf}
C {lab_pin.sym} 840 1710 0 0 {name=l58_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1680 0 0 {name=CV41 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 1650 0 0 {name=l59_c0 lab=vcmf}
C {lab_pin.sym} 1160 1710 0 0 {name=l59_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1680 0 0 {name=CV42 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1650 0 0 {name=l60_c0 lab=vcmf}
C {lab_pin.sym} 1480 1710 0 0 {name=l60_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1680 0 0 {name=CV43 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1650 0 0 {name=l61_c0 lab=vcmf}
C {lab_pin.sym} 1800 1710 0 0 {name=l61_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1680 0 0 {name=CV44 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 1650 0 0 {name=l62_c0 lab=vcmf}
C {lab_pin.sym} 2120 1710 0 0 {name=l62_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1680 0 0 {name=CV45 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 1650 0 0 {name=l63_c0 lab=vcmf}
C {lab_pin.sym} 2440 1710 0 0 {name=l63_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1920 0 0 {name=CV46 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1890 0 0 {name=l64_c0 lab=vcmf}
C {lab_pin.sym} 200 1950 0 0 {name=l64_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1920 0 0 {name=CV47 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 0 {name=l65_c0 lab=vcmf}
C {lab_pin.sym} 520 1950 0 0 {name=l65_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1920 0 0 {name=CV48 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1890 0 0 {name=l66_c0 lab=vcmf}
C {lab_pin.sym} 840 1950 0 0 {name=l66_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1920 0 0 {name=CV49 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 1890 0 0 {name=l67_c0 lab=vcmf}
C {lab_pin.sym} 1160 1950 0 0 {name=l67_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1920 0 0 {name=CV50 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1890 0 0 {name=l68_c0 lab=vcmf}
C {lab_pin.sym} 1480 1950 0 0 {name=l68_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1920 0 0 {name=CV51 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1890 0 0 {name=l69_c0 lab=vcmf}
C {lab_pin.sym} 1800 1950 0 0 {name=l69_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1920 0 0 {name=CV52 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 1890 0 0 {name=l70_c0 lab=vcmf}
C {lab_pin.sym} 2120 1950 0 0 {name=l70_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1920 0 0 {name=CV53 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 1890 0 0 {name=l71_c0 lab=vcmf}
C {lab_pin.sym} 2440 1950 0 0 {name=l71_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2160 0 0 {name=CV54 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2130 0 0 {name=l72_c0 lab=vcmf}
C {lab_pin.sym} 200 2190 0 0 {name=l72_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2160 0 0 {name=CV55 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 0 {name=l73_c0 lab=vcmf}
C {lab_pin.sym} 520 2190 0 0 {name=l73_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2160 0 0 {name=CV56 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 2130 0 0 {name=l74_c0 lab=vcmf}
C {lab_pin.sym} 840 2190 0 0 {name=l74_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 2160 0 0 {name=CV57 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 2130 0 0 {name=l75_c0 lab=vcmf}
C {lab_pin.sym} 1160 2190 0 0 {name=l75_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 2160 0 0 {name=CV58 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 2130 0 0 {name=l76_c0 lab=vcmf}
C {lab_pin.sym} 1480 2190 0 0 {name=l76_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2160 0 0 {name=CV59 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 2130 0 0 {name=l77_c0 lab=vcmf}
C {lab_pin.sym} 1800 2190 0 0 {name=l77_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 2160 0 0 {name=CV60 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 2130 0 0 {name=l78_c0 lab=vcmf}
C {lab_pin.sym} 2120 2190 0 0 {name=l78_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 2160 0 0 {name=CV61 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 2130 0 0 {name=l79_c0 lab=vcmf}
C {lab_pin.sym} 2440 2190 0 0 {name=l79_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 2400 0 0 {name=CV62 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 2370 0 0 {name=l80_c0 lab=vcmf}
C {lab_pin.sym} 200 2430 0 0 {name=l80_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 2400 0 0 {name=CV63 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 0 {name=l81_c0 lab=vcmf}
C {lab_pin.sym} 520 2430 0 0 {name=l81_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 2400 0 0 {name=CV64 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 2370 0 0 {name=l82_c0 lab=vcmf}
C {lab_pin.sym} 840 2430 0 0 {name=l82_c1 lab=VSS}
C {kuwen_amp.sym} 1160 2400 0 0 {name=xXAMP}
C {lab_pin.sym} 1160 2320 0 0 {name=l83_VDD lab=VDD}
C {lab_pin.sym} 1160 2460 0 0 {name=l83_VSS lab=VSS}
C {lab_pin.sym} 980 2360 0 0 {name=l83_INP lab=vcmf}
C {lab_pin.sym} 980 2380 0 0 {name=l83_INN lab=sum}
C {lab_pin.sym} 1340 2360 0 1 {name=l83_OUT lab=OUT}
C {lab_pin.sym} 980 2400 0 0 {name=l83_IBIAS lab=ibias}
C {lab_pin.sym} 980 2420 0 0 {name=l83_CMFULL lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 2400 0 0 {name=CF0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 2370 0 0 {name=l84_c0 lab=sum}
C {lab_pin.sym} 1480 2430 0 0 {name=l84_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 2400 0 0 {name=CF1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 2370 0 0 {name=l85_c0 lab=sum}
C {lab_pin.sym} 1800 2430 0 0 {name=l85_c1 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 2120 2400 0 0 {name=MR0 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 2430 0 1 {name=l86_D lab=pr1}
C {lab_pin.sym} 2100 2400 0 0 {name=l86_G lab=pr1}
C {lab_pin.sym} 2140 2370 0 1 {name=l86_S lab=sum}
C {lab_pin.sym} 2140 2400 0 1 {name=l86_B lab=pr1}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2400 0 0 {name=MR1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2430 0 1 {name=l87_D lab=pr1}
C {lab_pin.sym} 2420 2400 0 0 {name=l87_G lab=pr1}
C {lab_pin.sym} 2460 2370 0 1 {name=l87_S lab=pr2}
C {lab_pin.sym} 2460 2400 0 1 {name=l87_B lab=pr1}
C {sky130_fd_pr/pfet_01v8.sym} 200 2640 0 0 {name=MR2 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2670 0 1 {name=l88_D lab=pr3}
C {lab_pin.sym} 180 2640 0 0 {name=l88_G lab=pr3}
C {lab_pin.sym} 220 2610 0 1 {name=l88_S lab=pr2}
C {lab_pin.sym} 220 2640 0 1 {name=l88_B lab=pr3}
C {sky130_fd_pr/pfet_01v8.sym} 520 2640 0 0 {name=MR3 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2670 0 1 {name=l89_D lab=pr3}
C {lab_pin.sym} 500 2640 0 0 {name=l89_G lab=pr3}
C {lab_pin.sym} 540 2610 0 1 {name=l89_S lab=OUT}
C {lab_pin.sym} 540 2640 0 1 {name=l89_B lab=pr3}
C {sky130_fd_pr/nfet_01v8.sym} 840 2640 0 0 {name=MBT0 W=0.68 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2610 0 1 {name=l90_D lab=btail}
C {lab_pin.sym} 820 2640 0 0 {name=l90_G lab=ibias}
C {lab_pin.sym} 860 2670 0 1 {name=l90_S lab=VSS}
C {lab_pin.sym} 860 2640 0 1 {name=l90_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 2640 0 0 {name=MBT1 W=0.68 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2610 0 1 {name=l91_D lab=btail}
C {lab_pin.sym} 1140 2640 0 0 {name=l91_G lab=ibias}
C {lab_pin.sym} 1180 2670 0 1 {name=l91_S lab=VSS}
C {lab_pin.sym} 1180 2640 0 1 {name=l91_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2640 0 0 {name=MBT2 W=0.68 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2610 0 1 {name=l92_D lab=btail}
C {lab_pin.sym} 1460 2640 0 0 {name=l92_G lab=ibias}
C {lab_pin.sym} 1500 2670 0 1 {name=l92_S lab=VSS}
C {lab_pin.sym} 1500 2640 0 1 {name=l92_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2640 0 0 {name=MBT3 W=0.68 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2610 0 1 {name=l93_D lab=btail}
C {lab_pin.sym} 1780 2640 0 0 {name=l93_G lab=ibias}
C {lab_pin.sym} 1820 2670 0 1 {name=l93_S lab=VSS}
C {lab_pin.sym} 1820 2640 0 1 {name=l93_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2640 0 0 {name=MBN1 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 2610 0 1 {name=l94_D lab=bpm}
C {lab_pin.sym} 2100 2640 0 0 {name=l94_G lab=vcm}
C {lab_pin.sym} 2140 2670 0 1 {name=l94_S lab=btail}
C {lab_pin.sym} 2140 2640 0 1 {name=l94_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 2640 0 0 {name=MBN2 W=8 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2610 0 1 {name=l95_D lab=vcmb}
C {lab_pin.sym} 2420 2640 0 0 {name=l95_G lab=vcmb}
C {lab_pin.sym} 2460 2670 0 1 {name=l95_S lab=btail}
C {lab_pin.sym} 2460 2640 0 1 {name=l95_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 2880 0 0 {name=MBP1 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2910 0 1 {name=l96_D lab=bpm}
C {lab_pin.sym} 180 2880 0 0 {name=l96_G lab=bpm}
C {lab_pin.sym} 220 2850 0 1 {name=l96_S lab=VDD}
C {lab_pin.sym} 220 2880 0 1 {name=l96_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 2880 0 0 {name=MBP2 W=1 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 2910 0 1 {name=l97_D lab=vcmb}
C {lab_pin.sym} 500 2880 0 0 {name=l97_G lab=bpm}
C {lab_pin.sym} 540 2850 0 1 {name=l97_S lab=VDD}
C {lab_pin.sym} 540 2880 0 1 {name=l97_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 2880 0 0 {name=MI0N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 2850 0 1 {name=l98_D lab=g0b}
C {lab_pin.sym} 820 2880 0 0 {name=l98_G lab=G0}
C {lab_pin.sym} 860 2910 0 1 {name=l98_S lab=VSS}
C {lab_pin.sym} 860 2880 0 1 {name=l98_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 2880 0 0 {name=MI0P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 2910 0 1 {name=l99_D lab=g0b}
C {lab_pin.sym} 1140 2880 0 0 {name=l99_G lab=G0}
C {lab_pin.sym} 1180 2850 0 1 {name=l99_S lab=VDD}
C {lab_pin.sym} 1180 2880 0 1 {name=l99_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 2880 0 0 {name=MS0N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 2850 0 1 {name=l100_D lab=bot0}
C {lab_pin.sym} 1460 2880 0 0 {name=l100_G lab=G0}
C {lab_pin.sym} 1500 2910 0 1 {name=l100_S lab=VIN}
C {lab_pin.sym} 1500 2880 0 1 {name=l100_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2880 0 0 {name=MS0P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 2910 0 1 {name=l101_D lab=bot0}
C {lab_pin.sym} 1780 2880 0 0 {name=l101_G lab=g0b}
C {lab_pin.sym} 1820 2850 0 1 {name=l101_S lab=VIN}
C {lab_pin.sym} 1820 2880 0 1 {name=l101_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 2880 0 0 {name=MC0N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 2850 0 1 {name=l102_D lab=bot0}
C {lab_pin.sym} 2100 2880 0 0 {name=l102_G lab=g0b}
C {lab_pin.sym} 2140 2910 0 1 {name=l102_S lab=vcmb}
C {lab_pin.sym} 2140 2880 0 1 {name=l102_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 2880 0 0 {name=MC0P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 2910 0 1 {name=l103_D lab=bot0}
C {lab_pin.sym} 2420 2880 0 0 {name=l103_G lab=G0}
C {lab_pin.sym} 2460 2850 0 1 {name=l103_S lab=vcmb}
C {lab_pin.sym} 2460 2880 0 1 {name=l103_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3120 0 0 {name=CI0_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 3090 0 0 {name=l104_c0 lab=sum}
C {lab_pin.sym} 200 3150 0 0 {name=l104_c1 lab=bot0}
C {sky130_fd_pr/nfet_01v8.sym} 520 3120 0 0 {name=MI1N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3090 0 1 {name=l105_D lab=g1b}
C {lab_pin.sym} 500 3120 0 0 {name=l105_G lab=G1}
C {lab_pin.sym} 540 3150 0 1 {name=l105_S lab=VSS}
C {lab_pin.sym} 540 3120 0 1 {name=l105_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 3120 0 0 {name=MI1P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3150 0 1 {name=l106_D lab=g1b}
C {lab_pin.sym} 820 3120 0 0 {name=l106_G lab=G1}
C {lab_pin.sym} 860 3090 0 1 {name=l106_S lab=VDD}
C {lab_pin.sym} 860 3120 0 1 {name=l106_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3120 0 0 {name=MS1N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 3090 0 1 {name=l107_D lab=bot1}
C {lab_pin.sym} 1140 3120 0 0 {name=l107_G lab=G1}
C {lab_pin.sym} 1180 3150 0 1 {name=l107_S lab=VIN}
C {lab_pin.sym} 1180 3120 0 1 {name=l107_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 3120 0 0 {name=MS1P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 3150 0 1 {name=l108_D lab=bot1}
C {lab_pin.sym} 1460 3120 0 0 {name=l108_G lab=g1b}
C {lab_pin.sym} 1500 3090 0 1 {name=l108_S lab=VIN}
C {lab_pin.sym} 1500 3120 0 1 {name=l108_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3120 0 0 {name=MC1N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3090 0 1 {name=l109_D lab=bot1}
C {lab_pin.sym} 1780 3120 0 0 {name=l109_G lab=g1b}
C {lab_pin.sym} 1820 3150 0 1 {name=l109_S lab=vcmb}
C {lab_pin.sym} 1820 3120 0 1 {name=l109_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 3120 0 0 {name=MC1P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 3150 0 1 {name=l110_D lab=bot1}
C {lab_pin.sym} 2100 3120 0 0 {name=l110_G lab=G1}
C {lab_pin.sym} 2140 3090 0 1 {name=l110_S lab=vcmb}
C {lab_pin.sym} 2140 3120 0 1 {name=l110_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 3120 0 0 {name=CI1_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 3090 0 0 {name=l111_c0 lab=sum}
C {lab_pin.sym} 2440 3150 0 0 {name=l111_c1 lab=bot1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3360 0 0 {name=CI1_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 3330 0 0 {name=l112_c0 lab=sum}
C {lab_pin.sym} 200 3390 0 0 {name=l112_c1 lab=bot1}
C {sky130_fd_pr/nfet_01v8.sym} 520 3360 0 0 {name=MI2N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 3330 0 1 {name=l113_D lab=g2b}
C {lab_pin.sym} 500 3360 0 0 {name=l113_G lab=G2}
C {lab_pin.sym} 540 3390 0 1 {name=l113_S lab=VSS}
C {lab_pin.sym} 540 3360 0 1 {name=l113_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 3360 0 0 {name=MI2P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 3390 0 1 {name=l114_D lab=g2b}
C {lab_pin.sym} 820 3360 0 0 {name=l114_G lab=G2}
C {lab_pin.sym} 860 3330 0 1 {name=l114_S lab=VDD}
C {lab_pin.sym} 860 3360 0 1 {name=l114_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3360 0 0 {name=MS2N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 3330 0 1 {name=l115_D lab=bot2}
C {lab_pin.sym} 1140 3360 0 0 {name=l115_G lab=G2}
C {lab_pin.sym} 1180 3390 0 1 {name=l115_S lab=VIN}
C {lab_pin.sym} 1180 3360 0 1 {name=l115_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 3360 0 0 {name=MS2P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 3390 0 1 {name=l116_D lab=bot2}
C {lab_pin.sym} 1460 3360 0 0 {name=l116_G lab=g2b}
C {lab_pin.sym} 1500 3330 0 1 {name=l116_S lab=VIN}
C {lab_pin.sym} 1500 3360 0 1 {name=l116_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3360 0 0 {name=MC2N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3330 0 1 {name=l117_D lab=bot2}
C {lab_pin.sym} 1780 3360 0 0 {name=l117_G lab=g2b}
C {lab_pin.sym} 1820 3390 0 1 {name=l117_S lab=vcmb}
C {lab_pin.sym} 1820 3360 0 1 {name=l117_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 3360 0 0 {name=MC2P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 3390 0 1 {name=l118_D lab=bot2}
C {lab_pin.sym} 2100 3360 0 0 {name=l118_G lab=G2}
C {lab_pin.sym} 2140 3330 0 1 {name=l118_S lab=vcmb}
C {lab_pin.sym} 2140 3360 0 1 {name=l118_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 3360 0 0 {name=CI2_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 3330 0 0 {name=l119_c0 lab=sum}
C {lab_pin.sym} 2440 3390 0 0 {name=l119_c1 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 3600 0 0 {name=CI2_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 3570 0 0 {name=l120_c0 lab=sum}
C {lab_pin.sym} 200 3630 0 0 {name=l120_c1 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3600 0 0 {name=CI2_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 3570 0 0 {name=l121_c0 lab=sum}
C {lab_pin.sym} 520 3630 0 0 {name=l121_c1 lab=bot2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3600 0 0 {name=CI2_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 3570 0 0 {name=l122_c0 lab=sum}
C {lab_pin.sym} 840 3630 0 0 {name=l122_c1 lab=bot2}
C {sky130_fd_pr/nfet_01v8.sym} 1160 3600 0 0 {name=MI3N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 3570 0 1 {name=l123_D lab=g3b}
C {lab_pin.sym} 1140 3600 0 0 {name=l123_G lab=G3}
C {lab_pin.sym} 1180 3630 0 1 {name=l123_S lab=VSS}
C {lab_pin.sym} 1180 3600 0 1 {name=l123_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 3600 0 0 {name=MI3P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 3630 0 1 {name=l124_D lab=g3b}
C {lab_pin.sym} 1460 3600 0 0 {name=l124_G lab=G3}
C {lab_pin.sym} 1500 3570 0 1 {name=l124_S lab=VDD}
C {lab_pin.sym} 1500 3600 0 1 {name=l124_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 3600 0 0 {name=MS3N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 3570 0 1 {name=l125_D lab=bot3}
C {lab_pin.sym} 1780 3600 0 0 {name=l125_G lab=G3}
C {lab_pin.sym} 1820 3630 0 1 {name=l125_S lab=VIN}
C {lab_pin.sym} 1820 3600 0 1 {name=l125_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 3600 0 0 {name=MS3P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 3630 0 1 {name=l126_D lab=bot3}
C {lab_pin.sym} 2100 3600 0 0 {name=l126_G lab=g3b}
C {lab_pin.sym} 2140 3570 0 1 {name=l126_S lab=VIN}
C {lab_pin.sym} 2140 3600 0 1 {name=l126_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 3600 0 0 {name=MC3N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 3570 0 1 {name=l127_D lab=bot3}
C {lab_pin.sym} 2420 3600 0 0 {name=l127_G lab=g3b}
C {lab_pin.sym} 2460 3630 0 1 {name=l127_S lab=vcmb}
C {lab_pin.sym} 2460 3600 0 1 {name=l127_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 3840 0 0 {name=MC3P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 3870 0 1 {name=l128_D lab=bot3}
C {lab_pin.sym} 180 3840 0 0 {name=l128_G lab=G3}
C {lab_pin.sym} 220 3810 0 1 {name=l128_S lab=vcmb}
C {lab_pin.sym} 220 3840 0 1 {name=l128_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 3840 0 0 {name=CI3_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 3810 0 0 {name=l129_c0 lab=sum}
C {lab_pin.sym} 520 3870 0 0 {name=l129_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 3840 0 0 {name=CI3_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 3810 0 0 {name=l130_c0 lab=sum}
C {lab_pin.sym} 840 3870 0 0 {name=l130_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 3840 0 0 {name=CI3_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 3810 0 0 {name=l131_c0 lab=sum}
C {lab_pin.sym} 1160 3870 0 0 {name=l131_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 3840 0 0 {name=CI3_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 3810 0 0 {name=l132_c0 lab=sum}
C {lab_pin.sym} 1480 3870 0 0 {name=l132_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 3840 0 0 {name=CI3_4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 3810 0 0 {name=l133_c0 lab=sum}
C {lab_pin.sym} 1800 3870 0 0 {name=l133_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 3840 0 0 {name=CI3_5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 3810 0 0 {name=l134_c0 lab=sum}
C {lab_pin.sym} 2120 3870 0 0 {name=l134_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 3840 0 0 {name=CI3_6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 3810 0 0 {name=l135_c0 lab=sum}
C {lab_pin.sym} 2440 3870 0 0 {name=l135_c1 lab=bot3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4080 0 0 {name=CI3_7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 4050 0 0 {name=l136_c0 lab=sum}
C {lab_pin.sym} 200 4110 0 0 {name=l136_c1 lab=bot3}
C {sky130_fd_pr/nfet_01v8.sym} 520 4080 0 0 {name=MI4N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4050 0 1 {name=l137_D lab=g4b}
C {lab_pin.sym} 500 4080 0 0 {name=l137_G lab=G4}
C {lab_pin.sym} 540 4110 0 1 {name=l137_S lab=VSS}
C {lab_pin.sym} 540 4080 0 1 {name=l137_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 4080 0 0 {name=MI4P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4110 0 1 {name=l138_D lab=g4b}
C {lab_pin.sym} 820 4080 0 0 {name=l138_G lab=G4}
C {lab_pin.sym} 860 4050 0 1 {name=l138_S lab=VDD}
C {lab_pin.sym} 860 4080 0 1 {name=l138_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 4080 0 0 {name=MS4N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 4050 0 1 {name=l139_D lab=bot4}
C {lab_pin.sym} 1140 4080 0 0 {name=l139_G lab=G4}
C {lab_pin.sym} 1180 4110 0 1 {name=l139_S lab=VIN}
C {lab_pin.sym} 1180 4080 0 1 {name=l139_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 4080 0 0 {name=MS4P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 4110 0 1 {name=l140_D lab=bot4}
C {lab_pin.sym} 1460 4080 0 0 {name=l140_G lab=g4b}
C {lab_pin.sym} 1500 4050 0 1 {name=l140_S lab=VIN}
C {lab_pin.sym} 1500 4080 0 1 {name=l140_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 4080 0 0 {name=MC4N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 4050 0 1 {name=l141_D lab=bot4}
C {lab_pin.sym} 1780 4080 0 0 {name=l141_G lab=g4b}
C {lab_pin.sym} 1820 4110 0 1 {name=l141_S lab=vcmb}
C {lab_pin.sym} 1820 4080 0 1 {name=l141_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2120 4080 0 0 {name=MC4P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 4110 0 1 {name=l142_D lab=bot4}
C {lab_pin.sym} 2100 4080 0 0 {name=l142_G lab=G4}
C {lab_pin.sym} 2140 4050 0 1 {name=l142_S lab=vcmb}
C {lab_pin.sym} 2140 4080 0 1 {name=l142_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 4080 0 0 {name=CI4_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 4050 0 0 {name=l143_c0 lab=sum}
C {lab_pin.sym} 2440 4110 0 0 {name=l143_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4320 0 0 {name=CI4_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 4290 0 0 {name=l144_c0 lab=sum}
C {lab_pin.sym} 200 4350 0 0 {name=l144_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 4320 0 0 {name=CI4_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 4290 0 0 {name=l145_c0 lab=sum}
C {lab_pin.sym} 520 4350 0 0 {name=l145_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 4320 0 0 {name=CI4_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 4290 0 0 {name=l146_c0 lab=sum}
C {lab_pin.sym} 840 4350 0 0 {name=l146_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 4320 0 0 {name=CI4_4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 4290 0 0 {name=l147_c0 lab=sum}
C {lab_pin.sym} 1160 4350 0 0 {name=l147_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 4320 0 0 {name=CI4_5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 4290 0 0 {name=l148_c0 lab=sum}
C {lab_pin.sym} 1480 4350 0 0 {name=l148_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4320 0 0 {name=CI4_6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 4290 0 0 {name=l149_c0 lab=sum}
C {lab_pin.sym} 1800 4350 0 0 {name=l149_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 4320 0 0 {name=CI4_7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 4290 0 0 {name=l150_c0 lab=sum}
C {lab_pin.sym} 2120 4350 0 0 {name=l150_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 4320 0 0 {name=CI4_8 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 4290 0 0 {name=l151_c0 lab=sum}
C {lab_pin.sym} 2440 4350 0 0 {name=l151_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 4560 0 0 {name=CI4_9 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 4530 0 0 {name=l152_c0 lab=sum}
C {lab_pin.sym} 200 4590 0 0 {name=l152_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 4560 0 0 {name=CI4_10 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 4530 0 0 {name=l153_c0 lab=sum}
C {lab_pin.sym} 520 4590 0 0 {name=l153_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 4560 0 0 {name=CI4_11 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 4530 0 0 {name=l154_c0 lab=sum}
C {lab_pin.sym} 840 4590 0 0 {name=l154_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 4560 0 0 {name=CI4_12 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 4530 0 0 {name=l155_c0 lab=sum}
C {lab_pin.sym} 1160 4590 0 0 {name=l155_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 4560 0 0 {name=CI4_13 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 4530 0 0 {name=l156_c0 lab=sum}
C {lab_pin.sym} 1480 4590 0 0 {name=l156_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4560 0 0 {name=CI4_14 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 4530 0 0 {name=l157_c0 lab=sum}
C {lab_pin.sym} 1800 4590 0 0 {name=l157_c1 lab=bot4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 4560 0 0 {name=CI4_15 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 4530 0 0 {name=l158_c0 lab=sum}
C {lab_pin.sym} 2120 4590 0 0 {name=l158_c1 lab=bot4}
C {sky130_fd_pr/nfet_01v8.sym} 2440 4560 0 0 {name=MI5N W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 4530 0 1 {name=l159_D lab=g5b}
C {lab_pin.sym} 2420 4560 0 0 {name=l159_G lab=G5}
C {lab_pin.sym} 2460 4590 0 1 {name=l159_S lab=VSS}
C {lab_pin.sym} 2460 4560 0 1 {name=l159_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 200 4800 0 0 {name=MI5P W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 4830 0 1 {name=l160_D lab=g5b}
C {lab_pin.sym} 180 4800 0 0 {name=l160_G lab=G5}
C {lab_pin.sym} 220 4770 0 1 {name=l160_S lab=VDD}
C {lab_pin.sym} 220 4800 0 1 {name=l160_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 4800 0 0 {name=MS5N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 4770 0 1 {name=l161_D lab=bot5}
C {lab_pin.sym} 500 4800 0 0 {name=l161_G lab=G5}
C {lab_pin.sym} 540 4830 0 1 {name=l161_S lab=VIN}
C {lab_pin.sym} 540 4800 0 1 {name=l161_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 4800 0 0 {name=MS5P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 4830 0 1 {name=l162_D lab=bot5}
C {lab_pin.sym} 820 4800 0 0 {name=l162_G lab=g5b}
C {lab_pin.sym} 860 4770 0 1 {name=l162_S lab=VIN}
C {lab_pin.sym} 860 4800 0 1 {name=l162_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 4800 0 0 {name=MC5N W=1 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 4770 0 1 {name=l163_D lab=bot5}
C {lab_pin.sym} 1140 4800 0 0 {name=l163_G lab=g5b}
C {lab_pin.sym} 1180 4830 0 1 {name=l163_S lab=vcmb}
C {lab_pin.sym} 1180 4800 0 1 {name=l163_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1480 4800 0 0 {name=MC5P W=1 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 4830 0 1 {name=l164_D lab=bot5}
C {lab_pin.sym} 1460 4800 0 0 {name=l164_G lab=G5}
C {lab_pin.sym} 1500 4770 0 1 {name=l164_S lab=vcmb}
C {lab_pin.sym} 1500 4800 0 1 {name=l164_B lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 4800 0 0 {name=CI5_0 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 4770 0 0 {name=l165_c0 lab=sum}
C {lab_pin.sym} 1800 4830 0 0 {name=l165_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 4800 0 0 {name=CI5_1 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 4770 0 0 {name=l166_c0 lab=sum}
C {lab_pin.sym} 2120 4830 0 0 {name=l166_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 4800 0 0 {name=CI5_2 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 4770 0 0 {name=l167_c0 lab=sum}
C {lab_pin.sym} 2440 4830 0 0 {name=l167_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 5040 0 0 {name=CI5_3 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 5010 0 0 {name=l168_c0 lab=sum}
C {lab_pin.sym} 200 5070 0 0 {name=l168_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 5040 0 0 {name=CI5_4 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 5010 0 0 {name=l169_c0 lab=sum}
C {lab_pin.sym} 520 5070 0 0 {name=l169_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 5040 0 0 {name=CI5_5 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 5010 0 0 {name=l170_c0 lab=sum}
C {lab_pin.sym} 840 5070 0 0 {name=l170_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 5040 0 0 {name=CI5_6 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 5010 0 0 {name=l171_c0 lab=sum}
C {lab_pin.sym} 1160 5070 0 0 {name=l171_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 5040 0 0 {name=CI5_7 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 5010 0 0 {name=l172_c0 lab=sum}
C {lab_pin.sym} 1480 5070 0 0 {name=l172_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5040 0 0 {name=CI5_8 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 5010 0 0 {name=l173_c0 lab=sum}
C {lab_pin.sym} 1800 5070 0 0 {name=l173_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 5040 0 0 {name=CI5_9 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 5010 0 0 {name=l174_c0 lab=sum}
C {lab_pin.sym} 2120 5070 0 0 {name=l174_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 5040 0 0 {name=CI5_10 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 5010 0 0 {name=l175_c0 lab=sum}
C {lab_pin.sym} 2440 5070 0 0 {name=l175_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 5280 0 0 {name=CI5_11 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 5250 0 0 {name=l176_c0 lab=sum}
C {lab_pin.sym} 200 5310 0 0 {name=l176_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 5280 0 0 {name=CI5_12 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 5250 0 0 {name=l177_c0 lab=sum}
C {lab_pin.sym} 520 5310 0 0 {name=l177_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 5280 0 0 {name=CI5_13 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 5250 0 0 {name=l178_c0 lab=sum}
C {lab_pin.sym} 840 5310 0 0 {name=l178_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 5280 0 0 {name=CI5_14 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 5250 0 0 {name=l179_c0 lab=sum}
C {lab_pin.sym} 1160 5310 0 0 {name=l179_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 5280 0 0 {name=CI5_15 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 5250 0 0 {name=l180_c0 lab=sum}
C {lab_pin.sym} 1480 5310 0 0 {name=l180_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5280 0 0 {name=CI5_16 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 5250 0 0 {name=l181_c0 lab=sum}
C {lab_pin.sym} 1800 5310 0 0 {name=l181_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 5280 0 0 {name=CI5_17 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 5250 0 0 {name=l182_c0 lab=sum}
C {lab_pin.sym} 2120 5310 0 0 {name=l182_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 5280 0 0 {name=CI5_18 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 5250 0 0 {name=l183_c0 lab=sum}
C {lab_pin.sym} 2440 5310 0 0 {name=l183_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 5520 0 0 {name=CI5_19 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 5490 0 0 {name=l184_c0 lab=sum}
C {lab_pin.sym} 200 5550 0 0 {name=l184_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 5520 0 0 {name=CI5_20 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 5490 0 0 {name=l185_c0 lab=sum}
C {lab_pin.sym} 520 5550 0 0 {name=l185_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 5520 0 0 {name=CI5_21 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 5490 0 0 {name=l186_c0 lab=sum}
C {lab_pin.sym} 840 5550 0 0 {name=l186_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 5520 0 0 {name=CI5_22 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 5490 0 0 {name=l187_c0 lab=sum}
C {lab_pin.sym} 1160 5550 0 0 {name=l187_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 5520 0 0 {name=CI5_23 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 5490 0 0 {name=l188_c0 lab=sum}
C {lab_pin.sym} 1480 5550 0 0 {name=l188_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 5520 0 0 {name=CI5_24 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 5490 0 0 {name=l189_c0 lab=sum}
C {lab_pin.sym} 1800 5550 0 0 {name=l189_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 5520 0 0 {name=CI5_25 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 5490 0 0 {name=l190_c0 lab=sum}
C {lab_pin.sym} 2120 5550 0 0 {name=l190_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 5520 0 0 {name=CI5_26 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 5490 0 0 {name=l191_c0 lab=sum}
C {lab_pin.sym} 2440 5550 0 0 {name=l191_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 5760 0 0 {name=CI5_27 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 5730 0 0 {name=l192_c0 lab=sum}
C {lab_pin.sym} 200 5790 0 0 {name=l192_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 5760 0 0 {name=CI5_28 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 5730 0 0 {name=l193_c0 lab=sum}
C {lab_pin.sym} 520 5790 0 0 {name=l193_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 5760 0 0 {name=CI5_29 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 5730 0 0 {name=l194_c0 lab=sum}
C {lab_pin.sym} 840 5790 0 0 {name=l194_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 5760 0 0 {name=CI5_30 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 5730 0 0 {name=l195_c0 lab=sum}
C {lab_pin.sym} 1160 5790 0 0 {name=l195_c1 lab=bot5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 5760 0 0 {name=CI5_31 W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 5730 0 0 {name=l196_c0 lab=sum}
C {lab_pin.sym} 1480 5790 0 0 {name=l196_c1 lab=bot5}
