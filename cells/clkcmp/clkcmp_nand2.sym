v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XSR1"
}
V {}
S {}
E {}
L 4 -60 -40 0 -40 {}
L 4 -60 40 0 40 {}
L 4 -60 -40 -60 40 {}
A 4 0 0 40 270 180 {}
L 4 40 0 50 0 {}
A 4 55 0 5 0 360 {}
L 4 60 0 80 0 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=A dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=B dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=Y dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -55 -26 0 0 0.15 0.15 {}
T {B} -55 14 0 0 0.15 0.15 {}
T {Y} 62 -14 0 0 0.15 0.15 {}
T {VDD} 4 -58 0 0 0.12 0.12 {}
T {VSS} 4 44 0 0 0.12 0.12 {}
T {@name} -60 -58 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.15 0.15 {}
