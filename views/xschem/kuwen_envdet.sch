v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=VIN}
C {ipin.sym} -200 120 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -200 160 0 0 {name=p4 lab=RST}
C {opin.sym} -200 200 0 0 {name=p5 lab=OUT}
C {opin.sym} -200 240 0 0 {name=p6 lab=REF}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB W=1 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0_D lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l0_G lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l0_S lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MT W=1.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1_D lab=tail}
C {lab_pin.sym} 500 0 0 0 {name=l1_G lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l1_S lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MNB W=0.5 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=vbp}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=IBIAS}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=MPB W=1 L=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l3_D lab=vbp}
C {lab_pin.sym} 1140 0 0 0 {name=l3_G lab=vbp}
C {lab_pin.sym} 1180 -30 0 1 {name=l3_S lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l3_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=MI1 W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l4_D lab=dl}
C {lab_pin.sym} 1460 0 0 0 {name=l4_G lab=OUT}
C {lab_pin.sym} 1500 30 0 1 {name=l4_S lab=tail}
C {lab_pin.sym} 1500 0 0 1 {name=l4_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MI2 W=16 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 1 {name=l5_D lab=x}
C {lab_pin.sym} 1780 0 0 0 {name=l5_G lab=VIN}
C {lab_pin.sym} 1820 30 0 1 {name=l5_S lab=tail}
C {lab_pin.sym} 1820 0 0 1 {name=l5_B lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 0 0 0 {name=ML1 W=12 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l6_D lab=dl}
C {lab_pin.sym} 2100 0 0 0 {name=l6_G lab=dl}
C {lab_pin.sym} 2140 -30 0 1 {name=l6_S lab=VDD}
C {lab_pin.sym} 2140 0 0 1 {name=l6_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 0 0 0 {name=ML2 W=12 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 30 0 1 {name=l7_D lab=x}
C {lab_pin.sym} 2420 0 0 0 {name=l7_G lab=dl}
C {lab_pin.sym} 2460 -30 0 1 {name=l7_S lab=VDD}
C {lab_pin.sym} 2460 0 0 1 {name=l7_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 240 0 0 {name=MCS W=0.42 L=12 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l8_D lab=cs}
C {lab_pin.sym} 180 240 0 0 {name=l8_G lab=vbp}
C {lab_pin.sym} 220 210 0 1 {name=l8_S lab=VDD}
C {lab_pin.sym} 220 240 0 1 {name=l8_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 240 0 0 {name=MSW W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l9_D lab=OUT}
C {lab_pin.sym} 500 240 0 0 {name=l9_G lab=x}
C {lab_pin.sym} 540 210 0 1 {name=l9_S lab=cs}
C {lab_pin.sym} 540 240 0 1 {name=l9_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MRST1 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l10_D lab=OUT}
C {lab_pin.sym} 820 240 0 0 {name=l10_G lab=RST}
C {lab_pin.sym} 860 270 0 1 {name=l10_S lab=rs}
C {lab_pin.sym} 860 240 0 1 {name=l10_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MRST2 W=0.42 L=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 210 0 1 {name=l11_D lab=rs}
C {lab_pin.sym} 1140 240 0 0 {name=l11_G lab=RST}
C {lab_pin.sym} 1180 270 0 1 {name=l11_S lab=VSS}
C {lab_pin.sym} 1180 240 0 1 {name=l11_B lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 240 0 0 {name=CH0 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 210 0 0 {name=l12_c0 lab=OUT}
C {lab_pin.sym} 1480 270 0 0 {name=l12_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 240 0 0 {name=CH1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 210 0 0 {name=l13_c0 lab=OUT}
C {lab_pin.sym} 1800 270 0 0 {name=l13_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 240 0 0 {name=CH2 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 210 0 0 {name=l14_c0 lab=OUT}
C {lab_pin.sym} 2120 270 0 0 {name=l14_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 240 0 0 {name=CH3 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 210 0 0 {name=l15_c0 lab=OUT}
C {lab_pin.sym} 2440 270 0 0 {name=l15_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=CH4 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l16_c0 lab=OUT}
C {lab_pin.sym} 200 510 0 0 {name=l16_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 480 0 0 {name=CH5 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l17_c0 lab=OUT}
C {lab_pin.sym} 520 510 0 0 {name=l17_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 480 0 0 {name=CH6 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 450 0 0 {name=l18_c0 lab=OUT}
C {lab_pin.sym} 840 510 0 0 {name=l18_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 480 0 0 {name=CH7 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 450 0 0 {name=l19_c0 lab=OUT}
C {lab_pin.sym} 1160 510 0 0 {name=l19_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 480 0 0 {name=CH8 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l20_c0 lab=OUT}
C {lab_pin.sym} 1480 510 0 0 {name=l20_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=CH9 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l21_c0 lab=OUT}
C {lab_pin.sym} 1800 510 0 0 {name=l21_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 480 0 0 {name=CH10 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l22_c0 lab=OUT}
C {lab_pin.sym} 2120 510 0 0 {name=l22_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 480 0 0 {name=CH11 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 450 0 0 {name=l23_c0 lab=OUT}
C {lab_pin.sym} 2440 510 0 0 {name=l23_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 720 0 0 {name=CH12 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 690 0 0 {name=l24_c0 lab=OUT}
C {lab_pin.sym} 200 750 0 0 {name=l24_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=CH13 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l25_c0 lab=OUT}
C {lab_pin.sym} 520 750 0 0 {name=l25_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 720 0 0 {name=CH14 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 690 0 0 {name=l26_c0 lab=OUT}
C {lab_pin.sym} 840 750 0 0 {name=l26_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 720 0 0 {name=CH15 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 690 0 0 {name=l27_c0 lab=OUT}
C {lab_pin.sym} 1160 750 0 0 {name=l27_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 720 0 0 {name=CH16 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 690 0 0 {name=l28_c0 lab=OUT}
C {lab_pin.sym} 1480 750 0 0 {name=l28_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 720 0 0 {name=CH17 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 690 0 0 {name=l29_c0 lab=OUT}
C {lab_pin.sym} 1800 750 0 0 {name=l29_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 720 0 0 {name=CH18 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 690 0 0 {name=l30_c0 lab=OUT}
C {lab_pin.sym} 2120 750 0 0 {name=l30_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 720 0 0 {name=CH19 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 690 0 0 {name=l31_c0 lab=OUT}
C {lab_pin.sym} 2440 750 0 0 {name=l31_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 960 0 0 {name=CH20 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 930 0 0 {name=l32_c0 lab=OUT}
C {lab_pin.sym} 200 990 0 0 {name=l32_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 960 0 0 {name=CH21 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 930 0 0 {name=l33_c0 lab=OUT}
C {lab_pin.sym} 520 990 0 0 {name=l33_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 960 0 0 {name=CH22 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 930 0 0 {name=l34_c0 lab=OUT}
C {lab_pin.sym} 840 990 0 0 {name=l34_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 960 0 0 {name=CH23 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 930 0 0 {name=l35_c0 lab=OUT}
C {lab_pin.sym} 1160 990 0 0 {name=l35_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 960 0 0 {name=CH24 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 930 0 0 {name=l36_c0 lab=OUT}
C {lab_pin.sym} 1480 990 0 0 {name=l36_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 960 0 0 {name=CH25 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 930 0 0 {name=l37_c0 lab=OUT}
C {lab_pin.sym} 1800 990 0 0 {name=l37_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 960 0 0 {name=CH26 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 930 0 0 {name=l38_c0 lab=OUT}
C {lab_pin.sym} 2120 990 0 0 {name=l38_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 960 0 0 {name=CH27 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 930 0 0 {name=l39_c0 lab=OUT}
C {lab_pin.sym} 2440 990 0 0 {name=l39_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CH28 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 0 {name=l40_c0 lab=OUT}
C {lab_pin.sym} 200 1230 0 0 {name=l40_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1200 0 0 {name=CH29 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 0 {name=l41_c0 lab=OUT}
C {lab_pin.sym} 520 1230 0 0 {name=l41_c1 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 1200 0 0 {name=MR0 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1230 0 1 {name=l42_D lab=pr1}
C {lab_pin.sym} 820 1200 0 0 {name=l42_G lab=pr1}
C {lab_pin.sym} 860 1170 0 1 {name=l42_S lab=VIN}
C {lab_pin.sym} 860 1200 0 1 {name=l42_B lab=pr1}
C {sky130_fd_pr/pfet_01v8.sym} 1160 1200 0 0 {name=MR1 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1230 0 1 {name=l43_D lab=pr1}
C {lab_pin.sym} 1140 1200 0 0 {name=l43_G lab=pr1}
C {lab_pin.sym} 1180 1170 0 1 {name=l43_S lab=pr2}
C {lab_pin.sym} 1180 1200 0 1 {name=l43_B lab=pr1}
C {sky130_fd_pr/pfet_01v8.sym} 1480 1200 0 0 {name=MR2 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1230 0 1 {name=l44_D lab=pr3}
C {lab_pin.sym} 1460 1200 0 0 {name=l44_G lab=pr3}
C {lab_pin.sym} 1500 1170 0 1 {name=l44_S lab=pr2}
C {lab_pin.sym} 1500 1200 0 1 {name=l44_B lab=pr3}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=MR3 W=0.42 L=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 1 {name=l45_D lab=pr3}
C {lab_pin.sym} 1780 1200 0 0 {name=l45_G lab=pr3}
C {lab_pin.sym} 1820 1170 0 1 {name=l45_S lab=REF}
C {lab_pin.sym} 1820 1200 0 1 {name=l45_B lab=pr3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1200 0 0 {name=CR0 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 1170 0 0 {name=l46_c0 lab=REF}
C {lab_pin.sym} 2120 1230 0 0 {name=l46_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1200 0 0 {name=CR1 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 1170 0 0 {name=l47_c0 lab=REF}
C {lab_pin.sym} 2440 1230 0 0 {name=l47_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1440 0 0 {name=CR2 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1410 0 0 {name=l48_c0 lab=REF}
C {lab_pin.sym} 200 1470 0 0 {name=l48_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1440 0 0 {name=CR3 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1410 0 0 {name=l49_c0 lab=REF}
C {lab_pin.sym} 520 1470 0 0 {name=l49_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1440 0 0 {name=CR4 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1410 0 0 {name=l50_c0 lab=REF}
C {lab_pin.sym} 840 1470 0 0 {name=l50_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1440 0 0 {name=CR5 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 1410 0 0 {name=l51_c0 lab=REF}
C {lab_pin.sym} 1160 1470 0 0 {name=l51_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1440 0 0 {name=CR6 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1410 0 0 {name=l52_c0 lab=REF}
C {lab_pin.sym} 1480 1470 0 0 {name=l52_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1440 0 0 {name=CR7 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1410 0 0 {name=l53_c0 lab=REF}
C {lab_pin.sym} 1800 1470 0 0 {name=l53_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1440 0 0 {name=CR8 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 1410 0 0 {name=l54_c0 lab=REF}
C {lab_pin.sym} 2120 1470 0 0 {name=l54_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1440 0 0 {name=CR9 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 1410 0 0 {name=l55_c0 lab=REF}
C {lab_pin.sym} 2440 1470 0 0 {name=l55_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1680 0 0 {name=CR10 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1650 0 0 {name=l56_c0 lab=REF}
C {lab_pin.sym} 200 1710 0 0 {name=l56_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1680 0 0 {name=CR11 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1650 0 0 {name=l57_c0 lab=REF}
C {lab_pin.sym} 520 1710 0 0 {name=l57_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1680 0 0 {name=CR12 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 1650 0 0 {name=l58_c0 lab=REF}
C {lab_pin.sym} 840 1710 0 0 {name=l58_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 1680 0 0 {name=CR13 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 1650 0 0 {name=l59_c0 lab=REF}
C {lab_pin.sym} 1160 1710 0 0 {name=l59_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 1680 0 0 {name=CR14 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 1650 0 0 {name=l60_c0 lab=REF}
C {lab_pin.sym} 1480 1710 0 0 {name=l60_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 1680 0 0 {name=CR15 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 1650 0 0 {name=l61_c0 lab=REF}
C {lab_pin.sym} 1800 1710 0 0 {name=l61_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 1680 0 0 {name=CR16 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 1650 0 0 {name=l62_c0 lab=REF}
C {lab_pin.sym} 2120 1710 0 0 {name=l62_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 1680 0 0 {name=CR17 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 1650 0 0 {name=l63_c0 lab=REF}
C {lab_pin.sym} 2440 1710 0 0 {name=l63_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1920 0 0 {name=CR18 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1890 0 0 {name=l64_c0 lab=REF}
C {lab_pin.sym} 200 1950 0 0 {name=l64_c1 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 1920 0 0 {name=CR19 W=9.85 L=9.85 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 0 {name=l65_c0 lab=REF}
C {lab_pin.sym} 520 1950 0 0 {name=l65_c1 lab=VSS}
