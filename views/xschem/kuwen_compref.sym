v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -80 120 -80 {}
L 4 -120 80 120 80 {}
L 4 -120 -80 -120 80 {}
L 4 120 -80 120 80 {}
L 4 -140 -60 -120 -60 {}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VDD dir=inout}
L 4 -140 -40 -120 -40 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VSS dir=inout}
L 4 -140 -20 -120 -20 {}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IREF dir=inout}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=REF dir=inout}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=VTH dir=inout}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=VTL dir=inout}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=VTM dir=inout}
T {VDD} -115 -66 0 0 0.2 0.2 {}
T {VSS} -115 -46 0 0 0.2 0.2 {}
T {IREF} -115 -26 0 0 0.2 0.2 {}
T {REF} -115 -6 0 0 0.2 0.2 {}
T {VTH} -115 14 0 0 0.2 0.2 {}
T {VTL} -115 34 0 0 0.2 0.2 {}
T {VTM} -115 54 0 0 0.2 0.2 {}
T {@symname} -115 85 0 0 0.3 0.3 {}
T {@name} 115 -97 0 1 0.2 0.2 {}
