v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 0 0 0 {name=p0 lab=VDD}
C {iopin.sym} -200 40 0 0 {name=p1 lab=VSS}
C {opin.sym} -200 80 0 0 {name=p2 lab=IOUT}
C {opin.sym} -200 120 0 0 {name=p3 lab=IVCM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 0 0 0 {name=MP1 W=3.5 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l0_D lab=ng}
C {lab_pin.sym} 180 0 0 0 {name=l0_G lab=pg}
C {lab_pin.sym} 220 -30 0 1 {name=l0_S lab=VDD}
C {lab_pin.sym} 220 0 0 1 {name=l0_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 520 0 0 0 {name=MP2 W=3.5 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 30 0 1 {name=l1_D lab=pg}
C {lab_pin.sym} 500 0 0 0 {name=l1_G lab=pg}
C {lab_pin.sym} 540 -30 0 1 {name=l1_S lab=VDD}
C {lab_pin.sym} 540 0 0 1 {name=l1_B lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 0 0 0 {name=MN1 W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 -30 0 1 {name=l2_D lab=ng}
C {lab_pin.sym} 820 0 0 0 {name=l2_G lab=ng}
C {lab_pin.sym} 860 30 0 1 {name=l2_S lab=e1}
C {lab_pin.sym} 860 0 0 1 {name=l2_B lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 0 0 0 {name=MN2 W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 -30 0 1 {name=l3_D lab=pg}
C {lab_pin.sym} 1140 0 0 0 {name=l3_G lab=ng}
C {lab_pin.sym} 1180 30 0 1 {name=l3_S lab=rtop}
C {lab_pin.sym} 1180 0 0 1 {name=l3_B lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1480 0 0 0 {name=RP W=0.35 L=45.2 mult=1 model=res_xhigh_po spiceprefix=X}
C {lab_pin.sym} 1480 30 0 0 {name=l4_M lab=rtop}
C {lab_pin.sym} 1480 -30 0 0 {name=l4_P lab=e2}
C {lab_pin.sym} 1460 0 0 0 {name=l4_B lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 1800 0 0 0 {name=Q1_0 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 1820 30 0 1 {name=l5_collector lab=VSS}
C {lab_pin.sym} 1780 0 0 0 {name=l5_base lab=VSS}
C {lab_pin.sym} 1820 -30 0 1 {name=l5_emitter lab=e1}
C {sky130_fd_pr/pnp_05v5.sym} 2120 0 0 0 {name=Q2_0 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 2140 30 0 1 {name=l6_collector lab=VSS}
C {lab_pin.sym} 2100 0 0 0 {name=l6_base lab=VSS}
C {lab_pin.sym} 2140 -30 0 1 {name=l6_emitter lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 2440 0 0 0 {name=Q2_1 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 2460 30 0 1 {name=l7_collector lab=VSS}
C {lab_pin.sym} 2420 0 0 0 {name=l7_base lab=VSS}
C {lab_pin.sym} 2460 -30 0 1 {name=l7_emitter lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 200 240 0 0 {name=Q2_2 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l8_collector lab=VSS}
C {lab_pin.sym} 180 240 0 0 {name=l8_base lab=VSS}
C {lab_pin.sym} 220 210 0 1 {name=l8_emitter lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 520 240 0 0 {name=Q2_3 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 540 270 0 1 {name=l9_collector lab=VSS}
C {lab_pin.sym} 500 240 0 0 {name=l9_base lab=VSS}
C {lab_pin.sym} 540 210 0 1 {name=l9_emitter lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 840 240 0 0 {name=Q2_4 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l10_collector lab=VSS}
C {lab_pin.sym} 820 240 0 0 {name=l10_base lab=VSS}
C {lab_pin.sym} 860 210 0 1 {name=l10_emitter lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1160 240 0 0 {name=Q2_5 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 1180 270 0 1 {name=l11_collector lab=VSS}
C {lab_pin.sym} 1140 240 0 0 {name=l11_base lab=VSS}
C {lab_pin.sym} 1180 210 0 1 {name=l11_emitter lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1480 240 0 0 {name=Q2_6 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 1500 270 0 1 {name=l12_collector lab=VSS}
C {lab_pin.sym} 1460 240 0 0 {name=l12_base lab=VSS}
C {lab_pin.sym} 1500 210 0 1 {name=l12_emitter lab=e2}
C {sky130_fd_pr/pnp_05v5.sym} 1800 240 0 0 {name=Q2_7 m=1 model=pnp_05v5_W0p68L0p68 spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l13_collector lab=VSS}
C {lab_pin.sym} 1780 240 0 0 {name=l13_base lab=VSS}
C {lab_pin.sym} 1820 210 0 1 {name=l13_emitter lab=e2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 240 0 0 {name=MP3 W=3.5 L=20 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2140 270 0 1 {name=l14_D lab=IOUT}
C {lab_pin.sym} 2100 240 0 0 {name=l14_G lab=pg}
C {lab_pin.sym} 2140 210 0 1 {name=l14_S lab=VDD}
C {lab_pin.sym} 2140 240 0 1 {name=l14_B lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2440 240 0 0 {name=MP4 W=1.26 L=8 nf=1 mult=3 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2460 270 0 1 {name=l15_D lab=IVCM}
C {lab_pin.sym} 2420 240 0 0 {name=l15_G lab=pg}
C {lab_pin.sym} 2460 210 0 1 {name=l15_S lab=VDD}
C {lab_pin.sym} 2460 240 0 1 {name=l15_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 480 0 0 {name=MS1_0 W=0.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 510 0 1 {name=l16_D lab=s1}
C {lab_pin.sym} 180 480 0 0 {name=l16_G lab=VSS}
C {lab_pin.sym} 220 450 0 1 {name=l16_S lab=VDD}
C {lab_pin.sym} 220 480 0 1 {name=l16_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MS1_1 W=0.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 510 0 1 {name=l17_D lab=s2}
C {lab_pin.sym} 500 480 0 0 {name=l17_G lab=VSS}
C {lab_pin.sym} 540 450 0 1 {name=l17_S lab=s1}
C {lab_pin.sym} 540 480 0 1 {name=l17_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 840 480 0 0 {name=MS1_2 W=0.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 510 0 1 {name=l18_D lab=s3}
C {lab_pin.sym} 820 480 0 0 {name=l18_G lab=VSS}
C {lab_pin.sym} 860 450 0 1 {name=l18_S lab=s2}
C {lab_pin.sym} 860 480 0 1 {name=l18_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1160 480 0 0 {name=MS1_3 W=0.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 510 0 1 {name=l19_D lab=s4}
C {lab_pin.sym} 1140 480 0 0 {name=l19_G lab=VSS}
C {lab_pin.sym} 1180 450 0 1 {name=l19_S lab=s3}
C {lab_pin.sym} 1180 480 0 1 {name=l19_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1480 480 0 0 {name=MS1_4 W=0.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 510 0 1 {name=l20_D lab=s5}
C {lab_pin.sym} 1460 480 0 0 {name=l20_G lab=VSS}
C {lab_pin.sym} 1500 450 0 1 {name=l20_S lab=s4}
C {lab_pin.sym} 1500 480 0 1 {name=l20_B lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=MS1_5 W=0.5 L=16 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1820 510 0 1 {name=l21_D lab=su}
C {lab_pin.sym} 1780 480 0 0 {name=l21_G lab=VSS}
C {lab_pin.sym} 1820 450 0 1 {name=l21_S lab=s5}
C {lab_pin.sym} 1820 480 0 1 {name=l21_B lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2120 480 0 0 {name=MS2 W=2 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2140 450 0 1 {name=l22_D lab=su}
C {lab_pin.sym} 2100 480 0 0 {name=l22_G lab=ng}
C {lab_pin.sym} 2140 510 0 1 {name=l22_S lab=VSS}
C {lab_pin.sym} 2140 480 0 1 {name=l22_B lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2440 480 0 0 {name=MS3 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2460 450 0 1 {name=l23_D lab=pg}
C {lab_pin.sym} 2420 480 0 0 {name=l23_G lab=su}
C {lab_pin.sym} 2460 510 0 1 {name=l23_S lab=VSS}
C {lab_pin.sym} 2460 480 0 1 {name=l23_B lab=VSS}
