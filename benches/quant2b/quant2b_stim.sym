v {xschem version=3.4.7 file_version=1.2
}
G {}
K {type=primitive
format="@name @pinlist quant2b_stim"
template="name=xstim"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 140 {}
L 4 60 140 -60 140 {}
L 4 -60 140 -60 -20 {}
B 5 77.5 -2.5 82.5 2.5 {name=VIN dir=out}
B 5 -82.5 -2.5 -77.5 2.5 {name=D1 dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=D2 dir=in}
B 5 -82.5 77.5 -77.5 82.5 {name=D3 dir=in}
B 5 -82.5 117.5 -77.5 122.5 {name=D4 dir=in}
B 5 77.5 77.5 82.5 82.5 {name=VDD dir=in}
B 5 77.5 117.5 82.5 122.5 {name=VSS dir=in}
L 4 60 0 80 0 {}
T {VIN} 55 -6 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
T {D1} -55 -6 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
T {D2} -55 34 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
T {D3} -55 74 0 0 0.2 0.2 {}
L 4 -80 120 -60 120 {}
T {D4} -55 114 0 0 0.2 0.2 {}
L 4 60 80 80 80 {}
T {VDD} 55 74 0 1 0.2 0.2 {}
L 4 60 120 80 120 {}
T {VSS} 55 114 0 1 0.2 0.2 {}
T {VIN stimulus (bench only, behavioural)} 0 -45 0 0 0.2 0.2 {hcenter=true}
T {written per case by covast.benches.quant2b} 0 -32 0 0 0.15 0.15 {hcenter=true}
T {@name} 0 145 0 0 0.2 0.2 {hcenter=true}
