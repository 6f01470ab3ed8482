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
L 4 60 -20 60 180 {}
L 4 60 180 -60 180 {}
L 4 -60 180 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=VIN dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=EN dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=CLK dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=VDD dir=inout}
B 5 -82.5 157.5 -77.5 162.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=D1 dir=out}
B 5 77.5 37.5 82.5 42.5 {name=D2 dir=out}
B 5 77.5 77.5 82.5 82.5 {name=D3 dir=out}
B 5 77.5 117.5 82.5 122.5 {name=D4 dir=out}
L 4 -80 0 -60 0 {}
T {VIN} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {EN} -55 34 0 0 0.2 0.2 {}
L 4 -80 60 -60 60 {}
T {CLK} -55 54 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
T {VDD} -55 114 0 0 0.2 0.2 {}
L 4 -80 160 -60 160 {}
T {VSS} -55 154 0 0 0.2 0.2 {}
L 4 60 0 80 0 {}
T {D1} 55 -6 0 1 0.2 0.2 {}
L 4 60 40 80 40 {}
T {D2} 55 34 0 1 0.2 0.2 {}
L 4 60 80 80 80 {}
T {D3} 55 74 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
T {D4} 55 114 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
