v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -40 120 -40 {}
L 4 -120 20 120 20 {}
L 4 -120 -40 -120 20 {}
L 4 120 -40 120 20 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 40 0 20 {}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
L 4 140 -20 120 -20 {}
B 5 137.5 -22.5 142.5 -17.5 {name=IOUT dir=out}
L 4 140 0 120 0 {}
B 5 137.5 -2.5 142.5 2.5 {name=IVCM dir=out}
T {IOUT} 115 -26 0 1 0.2 0.2 {}
T {IVCM} 115 -6 0 1 0.2 0.2 {}
T {VDD} -5 -35 0 0 0.2 0.2 {}
T {VSS} -5 3 0 0 0.2 0.2 {}
T {@symname} -115 25 0 0 0.3 0.3 {}
T {@name} 115 -57 0 1 0.2 0.2 {}
