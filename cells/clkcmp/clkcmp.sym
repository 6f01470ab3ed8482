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
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=INP dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INN dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=CLK dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=OUTP dir=out}
B 5 77.5 17.5 82.5 22.5 {name=OUTN dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 -80 -40 -60 -40 {}
T {INP} -55 -46 0 0 0.15 0.15 {}
L 4 -80 -20 -60 -20 {}
T {INN} -55 -26 0 0 0.15 0.15 {}
L 4 -80 40 -60 40 {}
T {CLK} -55 34 0 0 0.15 0.15 {}
L 4 60 -20 80 -20 {}
T {OUTP} 55 -26 0 1 0.15 0.15 {}
L 4 60 20 80 20 {}
T {OUTN} 55 14 0 1 0.15 0.15 {}
L 4 0 -80 0 -60 {}
T {VDD} 4 -58 0 0 0.15 0.15 {}
L 4 0 60 0 80 {}
T {VSS} 4 46 0 0 0.15 0.15 {}
L 4 -60 30 -50 40 {}
L 4 -50 40 -60 50 {}
T {@symname} 0 -100 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
T {+} -20 -40 0 0 0.3 0.3 {}
T {-} -20 -20 0 0 0.3 0.3 {}
