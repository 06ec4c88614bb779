v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vsource.sym} 200 0 0 0 {name=Vin_pp value="dc 0.9"}
C {lab_pin.sym} 200 -30 0 0 {name=l0_p lab=inp_pp}
C {lab_pin.sym} 200 30 0 0 {name=l0_m lab=0}
C {vsource.sym} 520 0 0 0 {name=Vdd_pp value="dc CACE\{vdd\} ac 1"}
C {lab_pin.sym} 520 -30 0 0 {name=l1_p lab=vdd_pp}
C {lab_pin.sym} 520 30 0 0 {name=l1_m lab=0}
C {vsource.sym} 840 0 0 0 {name=Vss_pp value="dc 0 ac 0"}
C {lab_pin.sym} 840 -30 0 0 {name=l2_p lab=vss_pp}
C {lab_pin.sym} 840 30 0 0 {name=l2_m lab=0}
C {isource.sym} 1160 0 0 0 {name=Ib_pp value="dc 5e-07"}
C {lab_pin.sym} 1160 -30 0 0 {name=l3_p lab=vdd_pp}
C {lab_pin.sym} 1160 30 0 0 {name=l3_m lab=ib_pp}
C {kuwen_amp.sym} 200 240 0 0 {name=x_pp}
C {lab_pin.sym} 200 160 0 0 {name=l4_VDD lab=vdd_pp}
C {lab_pin.sym} 200 300 0 0 {name=l4_VSS lab=vss_pp}
C {lab_pin.sym} 20 200 0 0 {name=l4_INP lab=inp_pp}
C {lab_pin.sym} 20 220 0 0 {name=l4_INN lab=out_pp}
C {lab_pin.sym} 380 200 0 1 {name=l4_OUT lab=out_pp}
C {lab_pin.sym} 20 240 0 0 {name=l4_IBIAS lab=ib_pp}
C {lab_pin.sym} 20 260 0 0 {name=l4_CMFULL lab=vdd_pp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 240 0 0 {name=CL_pp model=cap_mim_m3_1 W=24.85 L=24.85 MF=16 spiceprefix=X}
C {lab_pin.sym} 520 210 0 0 {name=l5_c0 lab=out_pp}
C {lab_pin.sym} 520 270 0 0 {name=l5_c1 lab=cb_pp}
C {vsource.sym} 840 240 0 0 {name=Vcb_pp value="dc 0"}
C {lab_pin.sym} 840 210 0 0 {name=l6_p lab=cb_pp}
C {lab_pin.sym} 840 270 0 0 {name=l6_m lab=0}
C {capa.sym} 1160 240 0 0 {name=Cbp_pp value=3.0306e-13}
C {lab_pin.sym} 1160 210 0 0 {name=l7_p lab=cb_pp}
C {lab_pin.sym} 1160 270 0 0 {name=l7_m lab=0}
C {vsource.sym} 200 480 0 0 {name=Vin_pm value="dc 0.9"}
C {lab_pin.sym} 200 450 0 0 {name=l8_p lab=inp_pm}
C {lab_pin.sym} 200 510 0 0 {name=l8_m lab=0}
C {vsource.sym} 520 480 0 0 {name=Vdd_pm value="dc CACE\{vdd\} ac 0"}
C {lab_pin.sym} 520 450 0 0 {name=l9_p lab=vdd_pm}
C {lab_pin.sym} 520 510 0 0 {name=l9_m lab=0}
C {vsource.sym} 840 480 0 0 {name=Vss_pm value="dc 0 ac 1"}
C {lab_pin.sym} 840 450 0 0 {name=l10_p lab=vss_pm}
C {lab_pin.sym} 840 510 0 0 {name=l10_m lab=0}
C {isource.sym} 1160 480 0 0 {name=Ib_pm value="dc 5e-07"}
C {lab_pin.sym} 1160 450 0 0 {name=l11_p lab=vdd_pm}
C {lab_pin.sym} 1160 510 0 0 {name=l11_m lab=ib_pm}
C {kuwen_amp.sym} 200 720 0 0 {name=x_pm}
C {lab_pin.sym} 200 640 0 0 {name=l12_VDD lab=vdd_pm}
C {lab_pin.sym} 200 780 0 0 {name=l12_VSS lab=vss_pm}
C {lab_pin.sym} 20 680 0 0 {name=l12_INP lab=inp_pm}
C {lab_pin.sym} 20 700 0 0 {name=l12_INN lab=out_pm}
C {lab_pin.sym} 380 680 0 1 {name=l12_OUT lab=out_pm}
C {lab_pin.sym} 20 720 0 0 {name=l12_IBIAS lab=ib_pm}
C {lab_pin.sym} 20 740 0 0 {name=l12_CMFULL lab=vdd_pm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 720 0 0 {name=CL_pm model=cap_mim_m3_1 W=24.85 L=24.85 MF=16 spiceprefix=X}
C {lab_pin.sym} 520 690 0 0 {name=l13_c0 lab=out_pm}
C {lab_pin.sym} 520 750 0 0 {name=l13_c1 lab=cb_pm}
C {vsource.sym} 840 720 0 0 {name=Vcb_pm value="dc 0"}
C {lab_pin.sym} 840 690 0 0 {name=l14_p lab=cb_pm}
C {lab_pin.sym} 840 750 0 0 {name=l14_m lab=0}
C {capa.sym} 1160 720 0 0 {name=Cbp_pm value=3.0306e-13}
C {lab_pin.sym} 1160 690 0 0 {name=l15_p lab=cb_pm}
C {lab_pin.sym} 1160 750 0 0 {name=l15_m lab=0}
C {code_shown.sym} 200 1060 0 0 {name=bench only_toplevel=false
value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.temp CACE\{temperature\}
.include CACE\{DUT_path\}
.control
ac dec 10 0.1 100meg
let psrrp = -db(v(out_pp))
let psrrm = -db(v(out_pm))
meas ac psrrp_1k find psrrp at=1e3
meas ac psrrm_1k find psrrm at=1e3
echo $&psrrp_1k $&psrrm_1k > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
