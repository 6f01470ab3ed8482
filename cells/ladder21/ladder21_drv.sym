v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=XDRV1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 60 -40 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 0 -60 0 -40 {}
L 4 0 40 0 60 {}
L 4 -40 -15 -40 15 {}
L 4 -40 -15 -20 0 {}
L 4 -40 15 -20 0 {}
L 4 0 -15 0 15 {}
L 4 0 -15 20 0 {}
L 4 0 15 20 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=IN dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTB dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {IN} -55 -6 0 0 0.15 0.15 {}
T {OUTB} 55 -26 0 1 0.15 0.15 {}
T {OUT} 55 14 0 1 0.15 0.15 {}
T {VDD} 4 -38 0 0 0.15 0.15 {}
T {VSS} 4 28 0 0 0.15 0.15 {}
T {@name} -60 -58 0 0 0.2 0.2 {}
T {@symname} -60 45 0 0 0.15 0.15 {}
