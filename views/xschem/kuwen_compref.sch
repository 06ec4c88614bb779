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
C {lab_pin.sym} 540 -30 0 1 {name=l1_D lab=VTM}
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
C {lab_pin.sym} 1500 -30 0 1 {name=l4_D lab=VTM}
C {lab_pin.sym} 1460 0 0 0 {name=l4_G lab=VTM}
C {lab_pin.sym} 1500 30 0 1 {name=l4_S lab=ot}
C {lab_pin.sym} 1500 0 0 1 {name=l4_B lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=MM1 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l5_D lab=om}
C {lab_pin.sym} 1780 0 0 0 {name=l5_G lab=om}
C {lab_pin.sym} 1820 -30 0 1 {name=l5_S lab=VDD}
C {lab_pin.sym} 1820 0 0 1 {name=l5_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2120 0 0 0 {name=MM2 W=4 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l6_D lab=VTM}
C {lab_pin.sym} 2100 0 0 0 {name=l6_G lab=om}
C {lab_pin.sym} 2140 -30 0 1 {name=l6_S lab=VDD}
C {lab_pin.sym} 2140 0 0 1 {name=l6_B lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 2440 0 0 0 {name=RU0 W=0.35 L=101.8 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 2440 30 0 0 {name=l7_M lab=s1}
C {lab_pin.sym} 2440 -30 0 0 {name=l7_P lab=VTM}
C {lab_pin.sym} 2420 0 0 0 {name=l7_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 240 0 0 {name=RU1 W=0.35 L=101.8 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l8_M lab=s2}
C {lab_pin.sym} 200 210 0 0 {name=l8_P lab=s1}
C {lab_pin.sym} 180 240 0 0 {name=l8_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 520 240 0 0 {name=RU2 W=0.35 L=101.8 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 520 270 0 0 {name=l9_M lab=VTL}
C {lab_pin.sym} 520 210 0 0 {name=l9_P lab=s2}
C {lab_pin.sym} 500 240 0 0 {name=l9_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 840 240 0 0 {name=RU3 W=0.35 L=101.8 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 840 270 0 0 {name=l10_M lab=VTH}
C {lab_pin.sym} 840 210 0 0 {name=l10_P lab=VTL}
C {lab_pin.sym} 820 240 0 0 {name=l10_B lab=VSS}
