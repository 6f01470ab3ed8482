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
L 4 60 -20 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VTOP dir=inout}
B 5 -82.5 17.5 -77.5 22.5 {name=VMID dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=P1U dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=P2U dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=P1L dir=inout}
B 5 77.5 57.5 82.5 62.5 {name=P2L dir=inout}
L 4 -80 0 -60 0 {}
T {VTOP} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
T {VMID} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {VSS} -55 34 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {P1U} 55 -6 0 1 0.2 0.2 {}
L 4 60 20 80 20 {}
T {P2U} 55 14 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {P1L} 55 34 0 1 0.2 0.2 {}
L 4 60 60 80 60 {}
T {P2L} 55 54 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
