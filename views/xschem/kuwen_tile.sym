v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -300 -260 300 -260 {}
L 4 -300 240 300 240 {}
L 4 -300 -260 -300 240 {}
L 4 300 -260 300 240 {}
L 4 0 -280 0 -260 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=VDD dir=inout}
L 4 0 260 0 240 {}
B 5 -2.5 257.5 2.5 262.5 {name=VSS dir=inout}
L 4 -320 -240 -300 -240 {}
B 5 -322.5 -242.5 -317.5 -237.5 {name=VIN dir=in}
L 4 320 -240 300 -240 {}
B 5 317.5 -242.5 322.5 -237.5 {name=OUT2 dir=out}
L 4 320 -220 300 -220 {}
B 5 317.5 -222.5 322.5 -217.5 {name=DET dir=out}
L 4 320 -200 300 -200 {}
B 5 317.5 -202.5 322.5 -197.5 {name=REF dir=out}
L 4 20 -280 20 -260 {}
B 5 17.5 -282.5 22.5 -277.5 {name=DVDD dir=inout}
L 4 20 260 20 240 {}
B 5 17.5 257.5 22.5 262.5 {name=DVSS dir=inout}
L 4 320 -180 300 -180 {}
B 5 317.5 -182.5 322.5 -177.5 {name=bit_stb dir=out}
L 4 320 -160 300 -160 {}
B 5 317.5 -162.5 322.5 -157.5 {name=bit_val dir=out}
L 4 -320 -220 -300 -220 {}
B 5 -322.5 -222.5 -317.5 -217.5 {name=clk dir=in}
L 4 320 -140 300 -140 {}
B 5 317.5 -142.5 322.5 -137.5 {name=gain_idx[0] dir=out}
L 4 320 -120 300 -120 {}
B 5 317.5 -122.5 322.5 -117.5 {name=gain_idx[1] dir=out}
L 4 320 -100 300 -100 {}
B 5 317.5 -102.5 322.5 -97.5 {name=gain_idx[2] dir=out}
L 4 320 -80 300 -80 {}
B 5 317.5 -82.5 322.5 -77.5 {name=gain_idx[3] dir=out}
L 4 320 -60 300 -60 {}
B 5 317.5 -62.5 322.5 -57.5 {name=gain_idx[4] dir=out}
L 4 -320 -200 -300 -200 {}
B 5 -322.5 -202.5 -317.5 -197.5 {name=rst_n dir=in}
L 4 320 -40 300 -40 {}
B 5 317.5 -42.5 322.5 -37.5 {name=wake dir=out}
L 4 -320 -180 -300 -180 {}
B 5 -322.5 -182.5 -317.5 -177.5 {name=wake_code[0] dir=in}
L 4 -320 -160 -300 -160 {}
B 5 -322.5 -162.5 -317.5 -157.5 {name=wake_code[1] dir=in}
L 4 -320 -140 -300 -140 {}
B 5 -322.5 -142.5 -317.5 -137.5 {name=wake_code[2] dir=in}
L 4 -320 -120 -300 -120 {}
B 5 -322.5 -122.5 -317.5 -117.5 {name=wake_code[3] dir=in}
L 4 -320 -100 -300 -100 {}
B 5 -322.5 -102.5 -317.5 -97.5 {name=wake_code[4] dir=in}
L 4 -320 -80 -300 -80 {}
B 5 -322.5 -82.5 -317.5 -77.5 {name=wake_code[5] dir=in}
L 4 -320 -60 -300 -60 {}
B 5 -322.5 -62.5 -317.5 -57.5 {name=wake_code[6] dir=in}
L 4 -320 -40 -300 -40 {}
B 5 -322.5 -42.5 -317.5 -37.5 {name=wake_code[7] dir=in}
L 4 -320 -20 -300 -20 {}
B 5 -322.5 -22.5 -317.5 -17.5 {name=wake_code[8] dir=in}
L 4 -320 0 -300 0 {}
B 5 -322.5 -2.5 -317.5 2.5 {name=wake_code[9] dir=in}
L 4 -320 20 -300 20 {}
B 5 -322.5 17.5 -317.5 22.5 {name=wake_code[10] dir=in}
L 4 -320 40 -300 40 {}
B 5 -322.5 37.5 -317.5 42.5 {name=wake_code[11] dir=in}
L 4 -320 60 -300 60 {}
B 5 -322.5 57.5 -317.5 62.5 {name=wake_code[12] dir=in}
L 4 -320 80 -300 80 {}
B 5 -322.5 77.5 -317.5 82.5 {name=wake_code[13] dir=in}
L 4 -320 100 -300 100 {}
B 5 -322.5 97.5 -317.5 102.5 {name=wake_code[14] dir=in}
L 4 -320 120 -300 120 {}
B 5 -322.5 117.5 -317.5 122.5 {name=wake_code[15] dir=in}
L 4 -320 140 -300 140 {}
B 5 -322.5 137.5 -317.5 142.5 {name=wake_thr[0] dir=in}
L 4 -320 160 -300 160 {}
B 5 -322.5 157.5 -317.5 162.5 {name=wake_thr[1] dir=in}
L 4 -320 180 -300 180 {}
B 5 -322.5 177.5 -317.5 182.5 {name=wake_thr[2] dir=in}
L 4 -320 200 -300 200 {}
B 5 -322.5 197.5 -317.5 202.5 {name=wake_thr[3] dir=in}
L 4 -320 220 -300 220 {}
B 5 -322.5 217.5 -317.5 222.5 {name=wake_thr[4] dir=in}
T {VIN} -295 -246 0 0 0.2 0.2 {}
T {clk} -295 -226 0 0 0.2 0.2 {}
T {rst_n} -295 -206 0 0 0.2 0.2 {}
T {wake_code[0]} -295 -186 0 0 0.2 0.2 {}
T {wake_code[1]} -295 -166 0 0 0.2 0.2 {}
T {wake_code[2]} -295 -146 0 0 0.2 0.2 {}
T {wake_code[3]} -295 -126 0 0 0.2 0.2 {}
T {wake_code[4]} -295 -106 0 0 0.2 0.2 {}
T {wake_code[5]} -295 -86 0 0 0.2 0.2 {}
T {wake_code[6]} -295 -66 0 0 0.2 0.2 {}
T {wake_code[7]} -295 -46 0 0 0.2 0.2 {}
T {wake_code[8]} -295 -26 0 0 0.2 0.2 {}
T {wake_code[9]} -295 -6 0 0 0.2 0.2 {}
T {wake_code[10]} -295 14 0 0 0.2 0.2 {}
T {wake_code[11]} -295 34 0 0 0.2 0.2 {}
T {wake_code[12]} -295 54 0 0 0.2 0.2 {}
T {wake_code[13]} -295 74 0 0 0.2 0.2 {}
T {wake_code[14]} -295 94 0 0 0.2 0.2 {}
T {wake_code[15]} -295 114 0 0 0.2 0.2 {}
T {wake_thr[0]} -295 134 0 0 0.2 0.2 {}
T {wake_thr[1]} -295 154 0 0 0.2 0.2 {}
T {wake_thr[2]} -295 174 0 0 0.2 0.2 {}
T {wake_thr[3]} -295 194 0 0 0.2 0.2 {}
T {wake_thr[4]} -295 214 0 0 0.2 0.2 {}
T {OUT2} 295 -246 0 1 0.2 0.2 {}
T {DET} 295 -226 0 1 0.2 0.2 {}
T {REF} 295 -206 0 1 0.2 0.2 {}
T {bit_stb} 295 -186 0 1 0.2 0.2 {}
T {bit_val} 295 -166 0 1 0.2 0.2 {}
T {gain_idx[0]} 295 -146 0 1 0.2 0.2 {}
T {gain_idx[1]} 295 -126 0 1 0.2 0.2 {}
T {gain_idx[2]} 295 -106 0 1 0.2 0.2 {}
T {gain_idx[3]} 295 -86 0 1 0.2 0.2 {}
T {gain_idx[4]} 295 -66 0 1 0.2 0.2 {}
T {wake} 295 -46 0 1 0.2 0.2 {}
T {VDD} -5 -255 0 0 0.2 0.2 {}
T {DVDD} 15 -255 0 0 0.2 0.2 {}
T {VSS} -5 223 0 0 0.2 0.2 {}
T {DVSS} 15 223 0 0 0.2 0.2 {}
T {@symname} -295 245 0 0 0.3 0.3 {}
T {@name} 295 -277 0 1 0.2 0.2 {}
