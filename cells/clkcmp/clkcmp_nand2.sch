v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clkcmp_nand2: NAND2 of the SR latch, Y = NOT(A AND B)} -300 -380 0 0 0.5 0.5 {}
T {A (from the StrongARM) drives XMA, the nFET next to VSS, and XPA; B (the other latch output)
drives XMB (top of the stack, over NM) and XPB. Bodies at the rails. Sizes: NANDN_*, NANDP_*.} -300 -330 0 0 0.25 0.25 {}
C {devices/ipin.sym} -300 100 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 0 0 0 {name=p2 lab=B}
C {devices/opin.sym} 300 -100 0 0 {name=p3 lab=Y}
C {devices/iopin.sym} -300 -250 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -300 300 0 1 {name=p5 lab=VSS}
N -300 -250 200 -250 {lab=VDD}
N -300 300 200 300 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -60 -180 0 0 {name=PA
L=\{NANDP_L\}
W=\{NANDP_W\}
nf=\{NANDP_NF\}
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
C {sky130_fd_pr/pfet_01v8.sym} 120 -180 0 0 {name=PB
L=\{NANDP_L\}
W=\{NANDP_W\}
nf=\{NANDP_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} -60 0 0 0 {name=MB
L=\{NANDN_L\}
W=\{NANDN_W\}
nf=\{NANDN_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} -60 160 0 0 {name=MA
L=\{NANDN_L\}
W=\{NANDN_W\}
nf=\{NANDN_NF\}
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
N -40 -250 -40 -210 {lab=VDD}
N 140 -250 140 -210 {lab=VDD}
N -40 -150 -40 -100 {lab=Y}
N 140 -150 140 -100 {lab=Y}
N -40 -100 140 -100 {lab=Y}
N 140 -100 300 -100 {lab=Y}
N -40 -100 -40 -30 {lab=Y}
N -40 30 -40 130 {lab=NM}
N -40 190 -40 300 {lab=VSS}
N -40 80 -110 80 {lab=NM}
C {devices/lab_pin.sym} -110 80 0 0 {name=l1 sig_type=std_logic lab=NM}
N -40 -180 0 -180 {lab=VDD}
C {devices/lab_pin.sym} 0 -180 0 1 {name=l2 sig_type=std_logic lab=VDD}
N 140 -180 180 -180 {lab=VDD}
C {devices/lab_pin.sym} 180 -180 0 1 {name=l3 sig_type=std_logic lab=VDD}
N -40 0 0 0 {lab=VSS}
C {devices/lab_pin.sym} 0 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
N -40 160 0 160 {lab=VSS}
C {devices/lab_pin.sym} 0 160 0 1 {name=l5 sig_type=std_logic lab=VSS}
N -80 160 -200 160 {lab=A}
N -200 160 -200 100 {lab=A}
N -200 100 -300 100 {lab=A}
N -200 -180 -200 100 {lab=A}
N -200 -180 -80 -180 {lab=A}
N -80 0 -300 0 {lab=B}
N 100 -180 60 -180 {lab=B}
N 60 -180 60 -60 {lab=B}
N 60 -60 -120 -60 {lab=B}
N -120 -60 -120 0 {lab=B}
