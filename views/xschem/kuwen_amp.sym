v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -160 -60 160 -60 {}
L 4 -160 40 160 40 {}
L 4 -160 -60 -160 40 {}
L 4 160 -60 160 40 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -180 -40 -160 -40 {}
B 5 -182.5 -42.5 -177.5 -37.5 {name=INP dir=in}
L 4 -180 -20 -160 -20 {}
B 5 -182.5 -22.5 -177.5 -17.5 {name=INN dir=in}
L 4 180 -40 160 -40 {}
B 5 177.5 -42.5 182.5 -37.5 {name=OUT dir=out}
L 4 -180 0 -160 0 {}
B 5 -182.5 -2.5 -177.5 2.5 {name=IBIAS dir=in}
L 4 -180 20 -160 20 {}
B 5 -182.5 17.5 -177.5 22.5 {name=CMFULL dir=in}
T {INP} -155 -46 0 0 0.2 0.2 {}
T {INN} -155 -26 0 0 0.2 0.2 {}
T {IBIAS} -155 -6 0 0 0.2 0.2 {}
T {CMFULL} -155 14 0 0 0.2 0.2 {}
T {OUT} 155 -46 0 1 0.2 0.2 {}
T {VDD} -5 -55 0 0 0.2 0.2 {}
T {VSS} -5 23 0 0 0.2 0.2 {}
T {@symname} -155 45 0 0 0.3 0.3 {}
T {@name} 155 -77 0 1 0.2 0.2 {}
