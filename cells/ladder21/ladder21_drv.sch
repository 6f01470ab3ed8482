v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ladder21_drv: phase driver (two inverters in one domain)} -160 -420 0 0 0.5 0.5 {}
T {IN drives INV1; its output OUTB drives INV2 and leaves the block;
INV2's output is OUT. Bodies at the domain rails (pMOS at VDD,
nMOS at VSS). Sizes: INV1N_W ... of the cell's .param file.} -160 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -60 0 0 {name=INV1P
L=\{INV1P_L\}
W=\{INV1P_W\}
nf=\{INV1P_NF\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 0 60 0 0 {name=INV1N
L=\{INV1N_L\}
W=\{INV1N_W\}
nf=\{INV1N_NF\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 20 -90 20 -200 {lab=VDD}
N 20 90 20 200 {lab=VSS}
N 20 -60 50 -60 {lab=VDD}
N 50 -60 50 -90 {lab=VDD}
N 50 -90 20 -90 {lab=VDD}
N 20 60 50 60 {lab=VSS}
N 50 60 50 90 {lab=VSS}
N 50 90 20 90 {lab=VSS}
N 20 -30 20 0 {}
N 20 30 20 0 {}
N -60 0 -60 -60 {}
N -60 -60 -20 -60 {}
N -60 0 -60 60 {}
N -60 60 -20 60 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 -60 0 0 {name=INV2P
L=\{INV2P_L\}
W=\{INV2P_W\}
nf=\{INV2P_NF\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 260 60 0 0 {name=INV2N
L=\{INV2N_L\}
W=\{INV2N_W\}
nf=\{INV2N_NF\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
N 280 -90 280 -200 {lab=VDD}
N 280 90 280 200 {lab=VSS}
N 280 -60 310 -60 {lab=VDD}
N 310 -60 310 -90 {lab=VDD}
N 310 -90 280 -90 {lab=VDD}
N 280 60 310 60 {lab=VSS}
N 310 60 310 90 {lab=VSS}
N 310 90 280 90 {lab=VSS}
N 280 -30 280 0 {}
N 280 30 280 0 {}
N 200 0 200 -60 {}
N 200 -60 240 -60 {}
N 200 0 200 60 {}
N 200 60 240 60 {}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=IN}
N -160 0 -60 0 {lab=IN}
N 20 0 120 0 {lab=OUTB}
N 120 0 200 0 {lab=OUTB}
N 120 0 120 120 {lab=OUTB}
C {devices/opin.sym} 120 120 0 0 {name=p2 lab=OUTB}
N 280 0 400 0 {lab=OUT}
C {devices/opin.sym} 400 0 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} -160 -200 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -160 200 0 1 {name=p5 lab=VSS}
N -160 -200 20 -200 {lab=VDD}
N 20 -200 280 -200 {lab=VDD}
N -160 200 20 200 {lab=VSS}
N 20 200 280 200 {lab=VSS}
