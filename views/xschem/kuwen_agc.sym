v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -220 -100 220 -100 {}
L 4 -220 80 220 80 {}
L 4 -220 -100 -220 80 {}
L 4 220 -100 220 80 {}
L 4 -240 -80 -220 -80 {}
B 5 -242.5 -82.5 -237.5 -77.5 {name=clk dir=in}
L 4 -240 -60 -220 -60 {}
B 5 -242.5 -62.5 -237.5 -57.5 {name=rst_n dir=in}
L 4 -240 -40 -220 -40 {}
B 5 -242.5 -42.5 -237.5 -37.5 {name=slice dir=in}
L 4 -240 -20 -220 -20 {}
B 5 -242.5 -22.5 -237.5 -17.5 {name=lvl_hi dir=in}
L 4 -240 0 -220 0 {}
B 5 -242.5 -2.5 -237.5 2.5 {name=lvl_lo dir=in}
L 4 -240 20 -220 20 {}
B 5 -242.5 17.5 -237.5 22.5 {name=wake_code dir=in}
L 4 -240 40 -220 40 {}
B 5 -242.5 37.5 -237.5 42.5 {name=wake_thr dir=in}
L 4 240 -80 220 -80 {}
B 5 237.5 -82.5 242.5 -77.5 {name=comp_clk dir=out}
L 4 240 -60 220 -60 {}
B 5 237.5 -62.5 242.5 -57.5 {name=g1 dir=out}
L 4 240 -40 220 -40 {}
B 5 237.5 -42.5 242.5 -37.5 {name=g2 dir=out}
L 4 240 -20 220 -20 {}
B 5 237.5 -22.5 242.5 -17.5 {name=det_rst dir=out}
L 4 240 0 220 0 {}
B 5 237.5 -2.5 242.5 2.5 {name=wake dir=out}
L 4 240 20 220 20 {}
B 5 237.5 17.5 242.5 22.5 {name=gain_idx dir=out}
L 4 240 40 220 40 {}
B 5 237.5 37.5 242.5 42.5 {name=bit_stb dir=out}
L 4 240 60 220 60 {}
B 5 237.5 57.5 242.5 62.5 {name=bit_val dir=out}
T {clk} -215 -86 0 0 0.2 0.2 {}
T {rst_n} -215 -66 0 0 0.2 0.2 {}
T {slice} -215 -46 0 0 0.2 0.2 {}
T {lvl_hi} -215 -26 0 0 0.2 0.2 {}
T {lvl_lo} -215 -6 0 0 0.2 0.2 {}
T {wake_code} -215 14 0 0 0.2 0.2 {}
T {wake_thr} -215 34 0 0 0.2 0.2 {}
T {comp_clk} 215 -86 0 1 0.2 0.2 {}
T {g1} 215 -66 0 1 0.2 0.2 {}
T {g2} 215 -46 0 1 0.2 0.2 {}
T {det_rst} 215 -26 0 1 0.2 0.2 {}
T {wake} 215 -6 0 1 0.2 0.2 {}
T {gain_idx} 215 14 0 1 0.2 0.2 {}
T {bit_stb} 215 34 0 1 0.2 0.2 {}
T {bit_val} 215 54 0 1 0.2 0.2 {}
T {@symname} -215 85 0 0 0.3 0.3 {}
T {@name} 215 -117 0 1 0.2 0.2 {}
