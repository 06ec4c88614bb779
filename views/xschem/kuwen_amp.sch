v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=INP}
C {ipin.sym} -200 120 0 0 {name=p3 lab=INN}
C {opin.sym} -200 160 0 0 {name=p4 lab=OUT}
C {ipin.sym} -200 200 0 0 {name=p5 lab=IBIAS}
C {ipin.sym} -200 240 0 0 {name=p6 lab=CMFULL}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MB0 W=0.68 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0_D lab=IBIAS}
C {lab_pin.sym} 180 0 0 0 {name=l0_G lab=IBIAS}
C {lab_pin.sym} 220 30 0 1 {name=l0_S lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MB1 W=0.68 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1_D lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l1_G lab=IBIAS}
C {lab_pin.sym} 540 30 0 1 {name=l1_S lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MB2 W=0.88 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l2_D lab=pbias}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=pbias}
C {lab_pin.sym} 860 -30 0 1 {name=l2_S lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 0 0 0 {name=M0 W=0.88 L=2 nf=1 mult=6 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l3_D lab=tail1}
C {lab_pin.sym} 1140 0 0 0 {name=l3_G lab=pbias}
C {lab_pin.sym} 1180 -30 0 1 {name=l3_S lab=VDD}
C {lab_pin.sym} 1180 0 0 1 {name=l3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 0 0 0 {name=M1 W=12.51 L=4 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 30 0 1 {name=l4_D lab=ndiode}
C {lab_pin.sym} 1460 0 0 0 {name=l4_G lab=INN}
C {lab_pin.sym} 1500 -30 0 1 {name=l4_S lab=tail1}
C {lab_pin.sym} 1500 0 0 1 {name=l4_B lab=tail1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 0 0 0 {name=M2 W=12.51 L=4 nf=1 mult=5 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l5_D lab=n1}
C {lab_pin.sym} 1780 0 0 0 {name=l5_G lab=INP}
C {lab_pin.sym} 1820 -30 0 1 {name=l5_S lab=tail1}
C {lab_pin.sym} 1820 0 0 1 {name=l5_B lab=tail1}
C {sky130_fd_pr/nfet_01v8.sym} 2120 0 0 0 {name=M3 W=11.79 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 -30 0 1 {name=l6_D lab=ndiode}
C {lab_pin.sym} 2100 0 0 0 {name=l6_G lab=ndiode}
C {lab_pin.sym} 2140 30 0 1 {name=l6_S lab=VSS}
C {lab_pin.sym} 2140 0 0 1 {name=l6_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=M4 W=11.79 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l7_D lab=n1}
C {lab_pin.sym} 2420 0 0 0 {name=l7_G lab=ndiode}
C {lab_pin.sym} 2460 30 0 1 {name=l7_S lab=VSS}
C {lab_pin.sym} 2460 0 0 1 {name=l7_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=M8 W=0.68 L=2 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l8_D lab=tail2}
C {lab_pin.sym} 180 240 0 0 {name=l8_G lab=IBIAS}
C {lab_pin.sym} 220 270 0 1 {name=l8_S lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l8_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 240 0 0 {name=M5A W=2.06 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l9_D lab=n2a}
C {lab_pin.sym} 500 240 0 0 {name=l9_G lab=n1}
C {lab_pin.sym} 540 270 0 1 {name=l9_S lab=tail2}
C {lab_pin.sym} 540 240 0 1 {name=l9_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 240 0 0 {name=M5B W=2.06 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l10_D lab=n2}
C {lab_pin.sym} 820 240 0 0 {name=l10_G lab=ndiode}
C {lab_pin.sym} 860 270 0 1 {name=l10_S lab=tail2}
C {lab_pin.sym} 860 240 0 1 {name=l10_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 240 0 0 {name=M7A W=2.54 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 270 0 1 {name=l11_D lab=n2a}
C {lab_pin.sym} 1140 240 0 0 {name=l11_G lab=n2a}
C {lab_pin.sym} 1180 210 0 1 {name=l11_S lab=VDD}
C {lab_pin.sym} 1180 240 0 1 {name=l11_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 240 0 0 {name=M7B W=2.54 L=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l12_D lab=n2}
C {lab_pin.sym} 1460 240 0 0 {name=l12_G lab=n2}
C {lab_pin.sym} 1500 210 0 1 {name=l12_S lab=VDD}
C {lab_pin.sym} 1500 240 0 1 {name=l12_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=ML W=2.54 L=2 nf=1 mult=9 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l13_D lab=OUT}
C {lab_pin.sym} 1780 240 0 0 {name=l13_G lab=n2}
C {lab_pin.sym} 1820 210 0 1 {name=l13_S lab=VDD}
C {lab_pin.sym} 1820 240 0 1 {name=l13_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 240 0 0 {name=MF W=11.79 L=16 nf=1 mult=3 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 210 0 1 {name=l14_D lab=OUT}
C {lab_pin.sym} 2100 240 0 0 {name=l14_G lab=n1}
C {lab_pin.sym} 2140 270 0 1 {name=l14_S lab=VSS}
C {lab_pin.sym} 2140 240 0 1 {name=l14_B lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 240 0 0 {name=CM0 W=21.99 L=21.99 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 210 0 0 {name=l15_c0 lab=n1}
C {lab_pin.sym} 2440 270 0 0 {name=l15_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 480 0 0 {name=CM1 W=26.72 L=26.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 450 0 0 {name=l16_c0 lab=n1s}
C {lab_pin.sym} 200 510 0 0 {name=l16_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 480 0 0 {name=CM2 W=26.72 L=26.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 520 450 0 0 {name=l17_c0 lab=n1s}
C {lab_pin.sym} 520 510 0 0 {name=l17_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 480 0 0 {name=CM3 W=26.72 L=26.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 840 450 0 0 {name=l18_c0 lab=n1s}
C {lab_pin.sym} 840 510 0 0 {name=l18_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 480 0 0 {name=CM4 W=26.72 L=26.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1160 450 0 0 {name=l19_c0 lab=n1s}
C {lab_pin.sym} 1160 510 0 0 {name=l19_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 480 0 0 {name=CM5 W=26.72 L=26.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1480 450 0 0 {name=l20_c0 lab=n1s}
C {lab_pin.sym} 1480 510 0 0 {name=l20_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 480 0 0 {name=CM6 W=26.72 L=26.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1800 450 0 0 {name=l21_c0 lab=n1s}
C {lab_pin.sym} 1800 510 0 0 {name=l21_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2120 480 0 0 {name=CM7 W=26.72 L=26.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2120 450 0 0 {name=l22_c0 lab=n1s}
C {lab_pin.sym} 2120 510 0 0 {name=l22_c1 lab=OUT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2440 480 0 0 {name=CM8 W=26.72 L=26.72 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2440 450 0 0 {name=l23_c0 lab=n1s}
C {lab_pin.sym} 2440 510 0 0 {name=l23_c1 lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MCIN W=0.42 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l24_D lab=cmfb}
C {lab_pin.sym} 180 720 0 0 {name=l24_G lab=CMFULL}
C {lab_pin.sym} 220 750 0 1 {name=l24_S lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l24_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MCIP W=0.84 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l25_D lab=cmfb}
C {lab_pin.sym} 500 720 0 0 {name=l25_G lab=CMFULL}
C {lab_pin.sym} 540 690 0 1 {name=l25_S lab=VDD}
C {lab_pin.sym} 540 720 0 1 {name=l25_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MCSN W=2 L=0.35 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l26_D lab=n1s}
C {lab_pin.sym} 820 720 0 0 {name=l26_G lab=CMFULL}
C {lab_pin.sym} 860 750 0 1 {name=l26_S lab=n1}
C {lab_pin.sym} 860 720 0 1 {name=l26_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 720 0 0 {name=MCSP W=2 L=0.35 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 750 0 1 {name=l27_D lab=n1s}
C {lab_pin.sym} 1140 720 0 0 {name=l27_G lab=cmfb}
C {lab_pin.sym} 1180 690 0 1 {name=l27_S lab=n1}
C {lab_pin.sym} 1180 720 0 1 {name=l27_B lab=VDD}
