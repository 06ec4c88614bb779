v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 200 0 0 0 {name=Vin_sr value="pulse(0.5 1.3 5u 2n 2n 95u 200u)"}
C {lab_pin.sym} 200 -30 0 0 {name=l0_p lab=inp_sr}
C {lab_pin.sym} 200 30 0 0 {name=l0_m lab=0}
C {vsource.sym} 520 0 0 0 {name=Vdd_sr value="dc CACE\{vdd\} ac 0"}
C {lab_pin.sym} 520 -30 0 0 {name=l1_p lab=vdd_sr}
C {lab_pin.sym} 520 30 0 0 {name=l1_m lab=0}
C {vsource.sym} 840 0 0 0 {name=Vss_sr value="dc 0 ac 0"}
C {lab_pin.sym} 840 -30 0 0 {name=l2_p lab=vss_sr}
C {lab_pin.sym} 840 30 0 0 {name=l2_m lab=0}
C {isource.sym} 1160 0 0 0 {name=Ib_sr value="dc 5e-07"}
C {lab_pin.sym} 1160 -30 0 0 {name=l3_p lab=vdd_sr}
C {lab_pin.sym} 1160 30 0 0 {name=l3_m lab=ib_sr}
C {kuwen_amp.sym} 200 240 0 0 {name=x_sr}
C {lab_pin.sym} 200 160 0 0 {name=l4_VDD lab=vdd_sr}
C {lab_pin.sym} 200 300 0 0 {name=l4_VSS lab=vss_sr}
C {lab_pin.sym} 20 200 0 0 {name=l4_INP lab=inp_sr}
C {lab_pin.sym} 20 220 0 0 {name=l4_INN lab=out_sr}
C {lab_pin.sym} 380 200 0 1 {name=l4_OUT lab=out_sr}
C {lab_pin.sym} 20 240 0 0 {name=l4_IBIAS lab=ib_sr}
C {lab_pin.sym} 20 260 0 0 {name=l4_CMFULL lab=vdd_sr}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 240 0 0 {name=CL_sr model=cap_mim_m3_1 W=24.85 L=24.85 MF=16 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l5_c0 lab=out_sr}
C {lab_pin.sym} 520 270 0 0 {name=l5_c1 lab=cb_sr}
C {vsource.sym} 840 240 0 0 {name=Vcb_sr value="dc 0"}
C {lab_pin.sym} 840 210 0 0 {name=l6_p lab=cb_sr}
C {lab_pin.sym} 840 270 0 0 {name=l6_m lab=0}
C {capa.sym} 1160 240 0 0 {name=Cbp_sr value=3.0306e-13}
C {lab_pin.sym} 1160 210 0 0 {name=l7_p lab=cb_sr}
C {lab_pin.sym} 1160 270 0 0 {name=l7_m lab=0}
C {code_shown.sym} 200 580 0 0 {name=bench only_toplevel=false
value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.control
tran 2e-08 200u 0 2e-08
meas tran tu1 when v(out_sr)=0.66 rise=1 from=5u
meas tran tu2 when v(out_sr)=1.14 rise=1 from=5u
meas tran td1 when v(out_sr)=1.14 fall=1 from=100u
meas tran td2 when v(out_sr)=0.66 fall=1 from=100u
let sr_up = 0.48 / (tu2 - tu1)
let sr_dn = 0.48 / (td2 - td1)
echo $&sr_up $&sr_dn > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
