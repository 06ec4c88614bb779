v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {iopin.sym} -200 80 0 0 {name=p2 lab=IREF}
C {iopin.sym} -200 120 0 0 {name=p3 lab=REF}
C {iopin.sym} -200 160 0 0 {name=p4 lab=VTH}
C {iopin.sym} -200 200 0 0 {name=p5 lab=VTL}
C {iopin.sym} -200 240 0 0 {name=p6 lab=VTM}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MRB W=4 L=16 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l0_D lab=IREF}
C {lab_pin.sym} 180 0 0 0 {name=l0_G lab=IREF}
C {lab_pin.sym} 220 30 0 1 {name=l0_S lab=VSS}
C {lab_pin.sym} 220 0 0 1 {name=l0_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MRS W=4 L=16 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l1_D lab=vtb}
C {lab_pin.sym} 500 0 0 0 {name=l1_G lab=IREF}
C {lab_pin.sym} 540 30 0 1 {name=l1_S lab=VSS}
C {lab_pin.sym} 540 0 0 1 {name=l1_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 0 0 0 {name=MRT W=4 L=16 nf=1 mult=2 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=ot}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=IREF}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=VSS}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 0 0 0 {name=MA1 W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l3_D lab=om}
C {lab_pin.sym} 1140 0 0 0 {name=l3_G lab=REF}
C {lab_pin.sym} 1180 30 0 1 {name=l3_S lab=ot}
C {lab_pin.sym} 1180 0 0 1 {name=l3_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 0 0 0 {name=MA2 W=8 L=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l4_D lab=vtb}
C {lab_pin.sym} 1460 0 0 0 {name=l4_G lab=vtb}
C {lab_pin.sym} 1500 30 0 1 {name=l4_S lab=ot}
C {lab_pin.sym} 1500 0 0 1 {name=l4_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MM1 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l5_D lab=om}
C {lab_pin.sym} 1780 0 0 0 {name=l5_G lab=om}
C {lab_pin.sym} 1820 -30 0 1 {name=l5_S lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l5_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=MM2 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l6_D lab=vtb}
C {lab_pin.sym} 2100 0 0 0 {name=l6_G lab=om}
C {lab_pin.sym} 2140 -30 0 1 {name=l6_S lab=VDD}
C {lab_pin.sym} 2140 0 0 1 {name=l6_B lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 2440 0 0 0 {name=RU0 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l7_M lab=s1}
C {lab_pin.sym} 2440 -30 0 0 {name=l7_P lab=vtb}
C {lab_pin.sym} 2420 0 0 0 {name=l7_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 240 0 0 {name=RU1 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l8_M lab=s2}
C {lab_pin.sym} 200 210 0 0 {name=l8_P lab=s1}
C {lab_pin.sym} 180 240 0 0 {name=l8_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 240 0 0 {name=RU2 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l9_M lab=s3}
C {lab_pin.sym} 520 210 0 0 {name=l9_P lab=s2}
C {lab_pin.sym} 500 240 0 0 {name=l9_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 840 240 0 0 {name=RU3 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l10_M lab=s4}
C {lab_pin.sym} 840 210 0 0 {name=l10_P lab=s3}
C {lab_pin.sym} 820 240 0 0 {name=l10_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 240 0 0 {name=RU4 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1160 270 0 0 {name=l11_M lab=s5}
C {lab_pin.sym} 1160 210 0 0 {name=l11_P lab=s4}
C {lab_pin.sym} 1140 240 0 0 {name=l11_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1480 240 0 0 {name=RU5 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1480 270 0 0 {name=l12_M lab=s6}
C {lab_pin.sym} 1480 210 0 0 {name=l12_P lab=s5}
C {lab_pin.sym} 1460 240 0 0 {name=l12_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 240 0 0 {name=RU6 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1800 270 0 0 {name=l13_M lab=s7}
C {lab_pin.sym} 1800 210 0 0 {name=l13_P lab=s6}
C {lab_pin.sym} 1780 240 0 0 {name=l13_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 240 0 0 {name=RU7 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l14_M lab=s8}
C {lab_pin.sym} 2120 210 0 0 {name=l14_P lab=s7}
C {lab_pin.sym} 2100 240 0 0 {name=l14_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2440 240 0 0 {name=RU8 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2440 270 0 0 {name=l15_M lab=s9}
C {lab_pin.sym} 2440 210 0 0 {name=l15_P lab=s8}
C {lab_pin.sym} 2420 240 0 0 {name=l15_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 480 0 0 {name=RU9 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 200 510 0 0 {name=l16_M lab=VTM}
C {lab_pin.sym} 200 450 0 0 {name=l16_P lab=s9}
C {lab_pin.sym} 180 480 0 0 {name=l16_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 480 0 0 {name=RU10 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 520 510 0 0 {name=l17_M lab=s11}
C {lab_pin.sym} 520 450 0 0 {name=l17_P lab=VTM}
C {lab_pin.sym} 500 480 0 0 {name=l17_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 840 480 0 0 {name=RU11 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 840 510 0 0 {name=l18_M lab=s12}
C {lab_pin.sym} 840 450 0 0 {name=l18_P lab=s11}
C {lab_pin.sym} 820 480 0 0 {name=l18_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 480 0 0 {name=RU12 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1160 510 0 0 {name=l19_M lab=s13}
C {lab_pin.sym} 1160 450 0 0 {name=l19_P lab=s12}
C {lab_pin.sym} 1140 480 0 0 {name=l19_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1480 480 0 0 {name=RU13 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1480 510 0 0 {name=l20_M lab=s14}
C {lab_pin.sym} 1480 450 0 0 {name=l20_P lab=s13}
C {lab_pin.sym} 1460 480 0 0 {name=l20_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 480 0 0 {name=RU14 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1800 510 0 0 {name=l21_M lab=s15}
C {lab_pin.sym} 1800 450 0 0 {name=l21_P lab=s14}
C {lab_pin.sym} 1780 480 0 0 {name=l21_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 480 0 0 {name=RU15 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2120 510 0 0 {name=l22_M lab=s16}
C {lab_pin.sym} 2120 450 0 0 {name=l22_P lab=s15}
C {lab_pin.sym} 2100 480 0 0 {name=l22_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2440 480 0 0 {name=RU16 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2440 510 0 0 {name=l23_M lab=VTL}
C {lab_pin.sym} 2440 450 0 0 {name=l23_P lab=s16}
C {lab_pin.sym} 2420 480 0 0 {name=l23_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 720 0 0 {name=RU17 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 200 750 0 0 {name=l24_M lab=s18}
C {lab_pin.sym} 200 690 0 0 {name=l24_P lab=VTL}
C {lab_pin.sym} 180 720 0 0 {name=l24_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 720 0 0 {name=RU18 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 520 750 0 0 {name=l25_M lab=s19}
C {lab_pin.sym} 520 690 0 0 {name=l25_P lab=s18}
C {lab_pin.sym} 500 720 0 0 {name=l25_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 840 720 0 0 {name=RU19 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 840 750 0 0 {name=l26_M lab=s20}
C {lab_pin.sym} 840 690 0 0 {name=l26_P lab=s19}
C {lab_pin.sym} 820 720 0 0 {name=l26_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 720 0 0 {name=RU20 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1160 750 0 0 {name=l27_M lab=s21}
C {lab_pin.sym} 1160 690 0 0 {name=l27_P lab=s20}
C {lab_pin.sym} 1140 720 0 0 {name=l27_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1480 720 0 0 {name=RU21 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1480 750 0 0 {name=l28_M lab=s22}
C {lab_pin.sym} 1480 690 0 0 {name=l28_P lab=s21}
C {lab_pin.sym} 1460 720 0 0 {name=l28_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1800 720 0 0 {name=RU22 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1800 750 0 0 {name=l29_M lab=s23}
C {lab_pin.sym} 1800 690 0 0 {name=l29_P lab=s22}
C {lab_pin.sym} 1780 720 0 0 {name=l29_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 2120 720 0 0 {name=RU23 W=0.35 L=34.7 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l30_M lab=VTH}
C {lab_pin.sym} 2120 690 0 0 {name=l30_P lab=s23}
C {lab_pin.sym} 2100 720 0 0 {name=l30_B lab=VSS}
