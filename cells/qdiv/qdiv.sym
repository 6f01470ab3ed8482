v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 160 {}
L 4 60 160 -60 160 {}
L 4 -60 160 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=EN dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VDD dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=T1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=T2 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=T3 dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=T4 dir=inout}
B 5 77.5 77.5 82.5 82.5 {name=R1 dir=inout}
B 5 77.5 97.5 82.5 102.5 {name=R2 dir=inout}
B 5 77.5 117.5 82.5 122.5 {name=R3 dir=inout}
B 5 77.5 137.5 82.5 142.5 {name=R4 dir=inout}
L 4 -80 0 -60 0 {}
T {VIN} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {EN} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {VDD} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {VSS} -55 54 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {T1} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {T2} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {T3} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {T4} 55 54 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
T {R1} 55 74 0 1 0.2 0.2 {}
L 4 60 100 80 100 {}
T {R2} 55 94 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
T {R3} 55 114 0 1 0.2 0.2 {}
L 4 60 140 80 140 {}
T {R4} 55 134 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 165 0 0 0.2 0.2 {hcenter=true}
