v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 200 0 0 0 {name=Vin_ol value="dc 0.9 ac 1"}
C {lab_pin.sym} 200 -30 0 0 {name=l0_p lab=inp_ol}
C {lab_pin.sym} 200 30 0 0 {name=l0_m lab=0}
C {res.sym} 520 0 0 0 {name=Rs_ol value=1G}
C {lab_pin.sym} 520 -30 0 0 {name=l1_P lab=out_ol}
C {lab_pin.sym} 520 30 0 0 {name=l1_M lab=inn_ol}
C {capa.sym} 840 0 0 0 {name=Cs_ol value=1}
C {lab_pin.sym} 840 -30 0 0 {name=l2_p lab=inn_ol}
C {lab_pin.sym} 840 30 0 0 {name=l2_m lab=0}
C {vsource.sym} 1160 0 0 0 {name=Vdd_ol value="dc CACE\{vdd\} ac 0"}
C {lab_pin.sym} 1160 -30 0 0 {name=l3_p lab=vdd_ol}
C {lab_pin.sym} 1160 30 0 0 {name=l3_m lab=0}
C {vsource.sym} 200 240 0 0 {name=Vss_ol value="dc 0 ac 0"}
C {lab_pin.sym} 200 210 0 0 {name=l4_p lab=vss_ol}
C {lab_pin.sym} 200 270 0 0 {name=l4_m lab=0}
C {isource.sym} 520 240 0 0 {name=Ib_ol value="dc 5e-07"}
C {lab_pin.sym} 520 210 0 0 {name=l5_p lab=vdd_ol}
C {lab_pin.sym} 520 270 0 0 {name=l5_m lab=ib_ol}
C {kuwen_amp.sym} 840 240 0 0 {name=x_ol}
C {lab_pin.sym} 840 160 0 0 {name=l6_VDD lab=vdd_ol}
C {lab_pin.sym} 840 300 0 0 {name=l6_VSS lab=vss_ol}
C {lab_pin.sym} 660 200 0 0 {name=l6_INP lab=inp_ol}
C {lab_pin.sym} 660 220 0 0 {name=l6_INN lab=inn_ol}
C {lab_pin.sym} 1020 200 0 1 {name=l6_OUT lab=out_ol}
C {lab_pin.sym} 660 240 0 0 {name=l6_IBIAS lab=ib_ol}
C {lab_pin.sym} 660 260 0 0 {name=l6_CMFULL lab=vdd_ol}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 240 0 0 {name=CL_ol model=cap_mim_m3_1 W=24.85 L=24.85 MF=16 spiceprefix=X}
C {lab_pin.sym} 1160 210 0 0 {name=l7_c0 lab=out_ol}
C {lab_pin.sym} 1160 270 0 0 {name=l7_c1 lab=cb_ol}
C {vsource.sym} 200 480 0 0 {name=Vcb_ol value="dc 0"}
C {lab_pin.sym} 200 450 0 0 {name=l8_p lab=cb_ol}
C {lab_pin.sym} 200 510 0 0 {name=l8_m lab=0}
C {capa.sym} 520 480 0 0 {name=Cbp_ol value=3.0306e-13}
C {lab_pin.sym} 520 450 0 0 {name=l9_p lab=cb_ol}
C {lab_pin.sym} 520 510 0 0 {name=l9_m lab=0}
C {code_shown.sym} 200 820 0 0 {name=bench only_toplevel=false
value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.control
noise v(out_ol) Vin_ol dec 10 1 1meg
setplot noise1
let vn = inoise_spectrum[40]
let f_vn = frequency[40]
echo $&vn $&f_vn > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
