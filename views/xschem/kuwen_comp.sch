v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {ipin.sym} -200 80 0 0 {name=p2 lab=CLK}
C {ipin.sym} -200 120 0 0 {name=p3 lab=INP}
C {ipin.sym} -200 160 0 0 {name=p4 lab=INN}
C {opin.sym} -200 200 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/pfet_01v8.sym} 200 0 0 0 {name=MCKP W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0_D lab=clkb}
C {lab_pin.sym} 180 0 0 0 {name=l0_G lab=CLK}
C {lab_pin.sym} 220 -30 0 1 {name=l0_S lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l0_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MCKN W=1 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1_D lab=clkb}
C {lab_pin.sym} 500 0 0 0 {name=l1_G lab=CLK}
C {lab_pin.sym} 540 30 0 1 {name=l1_S lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l1_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 0 0 0 {name=MTAIL W=2 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 30 0 1 {name=l2_D lab=tail}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=clkb}
C {lab_pin.sym} 860 -30 0 1 {name=l2_S lab=VDD}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1160 0 0 0 {name=MINP W=10 L=1.6 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 30 0 1 {name=l3_D lab=x}
C {lab_pin.sym} 1140 0 0 0 {name=l3_G lab=INP}
C {lab_pin.sym} 1180 -30 0 1 {name=l3_S lab=tail}
C {lab_pin.sym} 1180 0 0 1 {name=l3_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 0 0 0 {name=MINN W=10 L=1.6 nf=1 mult=4 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 30 0 1 {name=l4_D lab=y}
C {lab_pin.sym} 1460 0 0 0 {name=l4_G lab=INN}
C {lab_pin.sym} 1500 -30 0 1 {name=l4_S lab=tail}
C {lab_pin.sym} 1500 0 0 1 {name=l4_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MLPA W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l5_D lab=dn}
C {lab_pin.sym} 1780 0 0 0 {name=l5_G lab=dp}
C {lab_pin.sym} 1820 -30 0 1 {name=l5_S lab=x}
C {lab_pin.sym} 1820 0 0 1 {name=l5_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=MLPB W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l6_D lab=dp}
C {lab_pin.sym} 2100 0 0 0 {name=l6_G lab=dn}
C {lab_pin.sym} 2140 -30 0 1 {name=l6_S lab=y}
C {lab_pin.sym} 2140 0 0 1 {name=l6_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 0 0 0 {name=MLNA W=1 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 -30 0 1 {name=l7_D lab=dn}
C {lab_pin.sym} 2420 0 0 0 {name=l7_G lab=dp}
C {lab_pin.sym} 2460 30 0 1 {name=l7_S lab=VSS}
C {lab_pin.sym} 2460 0 0 1 {name=l7_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 240 0 0 {name=MLNB W=1 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 210 0 1 {name=l8_D lab=dp}
C {lab_pin.sym} 180 240 0 0 {name=l8_G lab=dn}
C {lab_pin.sym} 220 270 0 1 {name=l8_S lab=VSS}
C {lab_pin.sym} 220 240 0 1 {name=l8_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 240 0 0 {name=MRDN W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 210 0 1 {name=l9_D lab=dn}
C {lab_pin.sym} 500 240 0 0 {name=l9_G lab=clkb}
C {lab_pin.sym} 540 270 0 1 {name=l9_S lab=VSS}
C {lab_pin.sym} 540 240 0 1 {name=l9_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 240 0 0 {name=MRDP W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 210 0 1 {name=l10_D lab=dp}
C {lab_pin.sym} 820 240 0 0 {name=l10_G lab=clkb}
C {lab_pin.sym} 860 270 0 1 {name=l10_S lab=VSS}
C {lab_pin.sym} 860 240 0 1 {name=l10_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 240 0 0 {name=MRX W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 210 0 1 {name=l11_D lab=x}
C {lab_pin.sym} 1140 240 0 0 {name=l11_G lab=clkb}
C {lab_pin.sym} 1180 270 0 1 {name=l11_S lab=VSS}
C {lab_pin.sym} 1180 240 0 1 {name=l11_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 240 0 0 {name=MRY W=1 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 210 0 1 {name=l12_D lab=y}
C {lab_pin.sym} 1460 240 0 0 {name=l12_G lab=clkb}
C {lab_pin.sym} 1500 270 0 1 {name=l12_S lab=VSS}
C {lab_pin.sym} 1500 240 0 1 {name=l12_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 240 0 0 {name=MBNP W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l13_D lab=rn}
C {lab_pin.sym} 1780 240 0 0 {name=l13_G lab=dn}
C {lab_pin.sym} 1820 210 0 1 {name=l13_S lab=VDD}
C {lab_pin.sym} 1820 240 0 1 {name=l13_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 240 0 0 {name=MBNN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 210 0 1 {name=l14_D lab=rn}
C {lab_pin.sym} 2100 240 0 0 {name=l14_G lab=dn}
C {lab_pin.sym} 2140 270 0 1 {name=l14_S lab=VSS}
C {lab_pin.sym} 2140 240 0 1 {name=l14_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2440 240 0 0 {name=MBPP W=2 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 270 0 1 {name=l15_D lab=sn}
C {lab_pin.sym} 2420 240 0 0 {name=l15_G lab=dp}
C {lab_pin.sym} 2460 210 0 1 {name=l15_S lab=VDD}
C {lab_pin.sym} 2460 240 0 1 {name=l15_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MBPN W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 450 0 1 {name=l16_D lab=sn}
C {lab_pin.sym} 180 480 0 0 {name=l16_G lab=dp}
C {lab_pin.sym} 220 510 0 1 {name=l16_S lab=VSS}
C {lab_pin.sym} 220 480 0 1 {name=l16_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MSPA W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l17_D lab=q}
C {lab_pin.sym} 500 480 0 0 {name=l17_G lab=sn}
C {lab_pin.sym} 540 450 0 1 {name=l17_S lab=VDD}
C {lab_pin.sym} 540 480 0 1 {name=l17_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=MSPB W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l18_D lab=q}
C {lab_pin.sym} 820 480 0 0 {name=l18_G lab=qb}
C {lab_pin.sym} 860 450 0 1 {name=l18_S lab=VDD}
C {lab_pin.sym} 860 480 0 1 {name=l18_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1160 480 0 0 {name=MSNA W=1 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 450 0 1 {name=l19_D lab=q}
C {lab_pin.sym} 1140 480 0 0 {name=l19_G lab=sn}
C {lab_pin.sym} 1180 510 0 1 {name=l19_S lab=ns}
C {lab_pin.sym} 1180 480 0 1 {name=l19_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 480 0 0 {name=MSNB W=1 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 450 0 1 {name=l20_D lab=ns}
C {lab_pin.sym} 1460 480 0 0 {name=l20_G lab=qb}
C {lab_pin.sym} 1500 510 0 1 {name=l20_S lab=VSS}
C {lab_pin.sym} 1500 480 0 1 {name=l20_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MRPA W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l21_D lab=qb}
C {lab_pin.sym} 1780 480 0 0 {name=l21_G lab=rn}
C {lab_pin.sym} 1820 450 0 1 {name=l21_S lab=VDD}
C {lab_pin.sym} 1820 480 0 1 {name=l21_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2120 480 0 0 {name=MRPB W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 510 0 1 {name=l22_D lab=qb}
C {lab_pin.sym} 2100 480 0 0 {name=l22_G lab=q}
C {lab_pin.sym} 2140 450 0 1 {name=l22_S lab=VDD}
C {lab_pin.sym} 2140 480 0 1 {name=l22_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2440 480 0 0 {name=MRNA W=1 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 450 0 1 {name=l23_D lab=qb}
C {lab_pin.sym} 2420 480 0 0 {name=l23_G lab=rn}
C {lab_pin.sym} 2460 510 0 1 {name=l23_S lab=nr}
C {lab_pin.sym} 2460 480 0 1 {name=l23_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 720 0 0 {name=MRNB W=1 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 690 0 1 {name=l24_D lab=nr}
C {lab_pin.sym} 180 720 0 0 {name=l24_G lab=q}
C {lab_pin.sym} 220 750 0 1 {name=l24_S lab=VSS}
C {lab_pin.sym} 220 720 0 1 {name=l24_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 520 720 0 0 {name=MOP W=1 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 750 0 1 {name=l25_D lab=OUT}
C {lab_pin.sym} 500 720 0 0 {name=l25_G lab=qb}
C {lab_pin.sym} 540 690 0 1 {name=l25_S lab=VDD}
C {lab_pin.sym} 540 720 0 1 {name=l25_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 720 0 0 {name=MON W=1 L=0.2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 690 0 1 {name=l26_D lab=OUT}
C {lab_pin.sym} 820 720 0 0 {name=l26_G lab=qb}
C {lab_pin.sym} 860 750 0 1 {name=l26_S lab=VSS}
C {lab_pin.sym} 860 720 0 1 {name=l26_B lab=VSS}
