v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -140 -40 140 -40 {}
L 4 -140 40 140 40 {}
L 4 -140 -40 -140 40 {}
L 4 140 -40 140 40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -160 -20 -140 -20 {}
B 5 -162.5 -22.5 -157.5 -17.5 {name=VIN dir=in}
L 4 -160 0 -140 0 {}
B 5 -162.5 -2.5 -157.5 2.5 {name=IBIAS dir=in}
L 4 -160 20 -140 20 {}
B 5 -162.5 17.5 -157.5 22.5 {name=RST dir=in}
L 4 160 -20 140 -20 {}
B 5 157.5 -22.5 162.5 -17.5 {name=OUT dir=out}
L 4 160 0 140 0 {}
B 5 157.5 -2.5 162.5 2.5 {name=REF dir=out}
T {VIN} -135 -26 0 0 0.2 0.2 {}
T {IBIAS} -135 -6 0 0 0.2 0.2 {}
T {RST} -135 14 0 0 0.2 0.2 {}
T {OUT} 135 -26 0 1 0.2 0.2 {}
T {REF} 135 -6 0 1 0.2 0.2 {}
T {VDD} -5 -35 0 0 0.2 0.2 {}
T {VSS} -5 23 0 0 0.2 0.2 {}
T {@symname} -135 45 0 0 0.3 0.3 {}
T {@name} 135 -57 0 1 0.2 0.2 {}
