v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 -100 80 100 80 {}
L 4 -100 -80 -100 80 {}
L 4 100 -80 100 80 {}
L 4 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
L 4 0 100 0 80 {}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=VIN dir=in}
L 4 120 -60 100 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=OUT dir=out}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=G0 dir=in}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=G1 dir=in}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=G2 dir=in}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=G3 dir=in}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=G4 dir=in}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=G5 dir=in}
T {VIN} -95 -66 0 0 0.2 0.2 {}
T {G0} -95 -46 0 0 0.2 0.2 {}
T {G1} -95 -26 0 0 0.2 0.2 {}
T {G2} -95 -6 0 0 0.2 0.2 {}
T {G3} -95 14 0 0 0.2 0.2 {}
T {G4} -95 34 0 0 0.2 0.2 {}
T {G5} -95 54 0 0 0.2 0.2 {}
T {OUT} 95 -66 0 1 0.2 0.2 {}
T {VDD} -5 -75 0 0 0.2 0.2 {}
T {VSS} -5 63 0 0 0.2 0.2 {}
T {@symname} -95 85 0 0 0.3 0.3 {}
T {@name} 95 -97 0 1 0.2 0.2 {}
