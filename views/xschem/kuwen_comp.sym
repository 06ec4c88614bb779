v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -40 100 -40 {}
L 4 -100 40 100 40 {}
L 4 -100 -40 -100 40 {}
L 4 100 -40 100 40 {}
L 4 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
L 4 0 60 0 40 {}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=CLK dir=in}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=INP dir=in}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=INN dir=in}
L 4 120 -20 100 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=OUT dir=out}
T {CLK} -95 -26 0 0 0.2 0.2 {}
T {INP} -95 -6 0 0 0.2 0.2 {}
T {INN} -95 14 0 0 0.2 0.2 {}
T {OUT} 95 -26 0 1 0.2 0.2 {}
T {VDD} -5 -35 0 0 0.2 0.2 {}
T {VSS} -5 23 0 0 0.2 0.2 {}
T {@symname} -95 45 0 0 0.3 0.3 {}
T {@name} 95 -57 0 1 0.2 0.2 {}
