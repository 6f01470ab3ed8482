v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ladder21: 2:1 ladder, small form. Generated from sizing.json by 'python -m covast.sim.netlist --gen-sch'; edit the sizing, not this file.} -400 -1000 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -900 0 1 {name=p1 lab=VTOP}
C {devices/iopin.sym} -400 -860 0 1 {name=p2 lab=VMID}
C {devices/iopin.sym} -400 -820 0 1 {name=p3 lab=VSS}
C {devices/iopin.sym} -400 -780 0 1 {name=p4 lab=P1U}
C {devices/iopin.sym} -400 -740 0 1 {name=p5 lab=P2U}
C {devices/iopin.sym} -400 -700 0 1 {name=p6 lab=P1L}
C {devices/iopin.sym} -400 -660 0 1 {name=p7 lab=P2L}
C {sky130_fd_pr/pfet_01v8.sym} 0 -900 0 0 {name=S1A
L=0.15
W=70
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 1 {name=l1 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} -20 -900 0 0 {name=l2 sig_type=std_logic lab=G1UB}
C {devices/lab_pin.sym} 20 -930 0 1 {name=l3 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 20 -900 0 1 {name=l4 sig_type=std_logic lab=VTOP}
C {sky130_fd_pr/pfet_01v8.sym} 300 -900 0 0 {name=S1B
L=0.15
W=70
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -870 0 1 {name=l5 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 280 -900 0 0 {name=l6 sig_type=std_logic lab=G2UB}
C {devices/lab_pin.sym} 320 -930 0 1 {name=l7 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 320 -900 0 1 {name=l8 sig_type=std_logic lab=VTOP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -740 0 0 {name=S3A
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -770 0 1 {name=l9 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} -20 -740 0 0 {name=l10 sig_type=std_logic lab=G2U}
C {devices/lab_pin.sym} 20 -710 0 1 {name=l11 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 20 -740 0 1 {name=l12 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 300 -740 0 0 {name=S3B
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -770 0 1 {name=l13 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 280 -740 0 0 {name=l14 sig_type=std_logic lab=G1U}
C {devices/lab_pin.sym} 320 -710 0 1 {name=l15 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 320 -740 0 1 {name=l16 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/pfet_01v8.sym} 0 -580 0 0 {name=S2A
L=0.15
W=70
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -550 0 1 {name=l17 sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l18 sig_type=std_logic lab=G1LB}
C {devices/lab_pin.sym} 20 -610 0 1 {name=l19 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 20 -580 0 1 {name=l20 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/pfet_01v8.sym} 300 -580 0 0 {name=S2B
L=0.15
W=70
nf=14
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -550 0 1 {name=l21 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 280 -580 0 0 {name=l22 sig_type=std_logic lab=G2LB}
C {devices/lab_pin.sym} 320 -610 0 1 {name=l23 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 320 -580 0 1 {name=l24 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 0 -420 0 0 {name=S4A
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l25 sig_type=std_logic lab=BA}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l26 sig_type=std_logic lab=G2L}
C {devices/lab_pin.sym} 20 -390 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -420 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -420 0 0 {name=S4B
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l29 sig_type=std_logic lab=BB}
C {devices/lab_pin.sym} 280 -420 0 0 {name=l30 sig_type=std_logic lab=G1L}
C {devices/lab_pin.sym} 320 -390 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -740 0 0 {name=INV1N_P1U
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -770 0 1 {name=l33 sig_type=std_logic lab=G1UB}
C {devices/lab_pin.sym} 780 -740 0 0 {name=l34 sig_type=std_logic lab=P1U}
C {devices/lab_pin.sym} 820 -710 0 1 {name=l35 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 820 -740 0 1 {name=l36 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/pfet_01v8.sym} 800 -900 0 0 {name=INV1P_P1U
L=0.15
W=2.77
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -870 0 1 {name=l37 sig_type=std_logic lab=G1UB}
C {devices/lab_pin.sym} 780 -900 0 0 {name=l38 sig_type=std_logic lab=P1U}
C {devices/lab_pin.sym} 820 -930 0 1 {name=l39 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 820 -900 0 1 {name=l40 sig_type=std_logic lab=VTOP}
C {sky130_fd_pr/nfet_01v8.sym} 800 -420 0 0 {name=INV2N_P1U
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l41 sig_type=std_logic lab=G1U}
C {devices/lab_pin.sym} 780 -420 0 0 {name=l42 sig_type=std_logic lab=G1UB}
C {devices/lab_pin.sym} 820 -390 0 1 {name=l43 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l44 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/pfet_01v8.sym} 800 -580 0 0 {name=INV2P_P1U
L=0.15
W=1.14
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 820 -550 0 1 {name=l45 sig_type=std_logic lab=G1U}
C {devices/lab_pin.sym} 780 -580 0 0 {name=l46 sig_type=std_logic lab=G1UB}
C {devices/lab_pin.sym} 820 -610 0 1 {name=l47 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 820 -580 0 1 {name=l48 sig_type=std_logic lab=VTOP}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -740 0 0 {name=INV1N_P2U
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l49 sig_type=std_logic lab=G2UB}
C {devices/lab_pin.sym} 1080 -740 0 0 {name=l50 sig_type=std_logic lab=P2U}
C {devices/lab_pin.sym} 1120 -710 0 1 {name=l51 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1120 -740 0 1 {name=l52 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -900 0 0 {name=INV1P_P2U
L=0.15
W=2.77
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -870 0 1 {name=l53 sig_type=std_logic lab=G2UB}
C {devices/lab_pin.sym} 1080 -900 0 0 {name=l54 sig_type=std_logic lab=P2U}
C {devices/lab_pin.sym} 1120 -930 0 1 {name=l55 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 1120 -900 0 1 {name=l56 sig_type=std_logic lab=VTOP}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -420 0 0 {name=INV2N_P2U
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -450 0 1 {name=l57 sig_type=std_logic lab=G2U}
C {devices/lab_pin.sym} 1080 -420 0 0 {name=l58 sig_type=std_logic lab=G2UB}
C {devices/lab_pin.sym} 1120 -390 0 1 {name=l59 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1120 -420 0 1 {name=l60 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -580 0 0 {name=INV2P_P2U
L=0.15
W=1.14
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1120 -550 0 1 {name=l61 sig_type=std_logic lab=G2U}
C {devices/lab_pin.sym} 1080 -580 0 0 {name=l62 sig_type=std_logic lab=G2UB}
C {devices/lab_pin.sym} 1120 -610 0 1 {name=l63 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 1120 -580 0 1 {name=l64 sig_type=std_logic lab=VTOP}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -740 0 0 {name=INV1N_P1L
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -770 0 1 {name=l65 sig_type=std_logic lab=G1LB}
C {devices/lab_pin.sym} 1380 -740 0 0 {name=l66 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 1420 -710 0 1 {name=l67 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -740 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -900 0 0 {name=INV1P_P1L
L=0.15
W=2.77
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -870 0 1 {name=l69 sig_type=std_logic lab=G1LB}
C {devices/lab_pin.sym} 1380 -900 0 0 {name=l70 sig_type=std_logic lab=P1L}
C {devices/lab_pin.sym} 1420 -930 0 1 {name=l71 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1420 -900 0 1 {name=l72 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -420 0 0 {name=INV2N_P1L
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -450 0 1 {name=l73 sig_type=std_logic lab=G1L}
C {devices/lab_pin.sym} 1380 -420 0 0 {name=l74 sig_type=std_logic lab=G1LB}
C {devices/lab_pin.sym} 1420 -390 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1420 -420 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -580 0 0 {name=INV2P_P1L
L=0.15
W=1.14
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1420 -550 0 1 {name=l77 sig_type=std_logic lab=G1L}
C {devices/lab_pin.sym} 1380 -580 0 0 {name=l78 sig_type=std_logic lab=G1LB}
C {devices/lab_pin.sym} 1420 -610 0 1 {name=l79 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1420 -580 0 1 {name=l80 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -740 0 0 {name=INV1N_P2L
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -770 0 1 {name=l81 sig_type=std_logic lab=G2LB}
C {devices/lab_pin.sym} 1680 -740 0 0 {name=l82 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 1720 -710 0 1 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -740 0 1 {name=l84 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -900 0 0 {name=INV1P_P2L
L=0.15
W=2.77
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -870 0 1 {name=l85 sig_type=std_logic lab=G2LB}
C {devices/lab_pin.sym} 1680 -900 0 0 {name=l86 sig_type=std_logic lab=P2L}
C {devices/lab_pin.sym} 1720 -930 0 1 {name=l87 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1720 -900 0 1 {name=l88 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -420 0 0 {name=INV2N_P2L
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -450 0 1 {name=l89 sig_type=std_logic lab=G2L}
C {devices/lab_pin.sym} 1680 -420 0 0 {name=l90 sig_type=std_logic lab=G2LB}
C {devices/lab_pin.sym} 1720 -390 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1720 -420 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -580 0 0 {name=INV2P_P2L
L=0.15
W=1.14
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X}
C {devices/lab_pin.sym} 1720 -550 0 1 {name=l93 sig_type=std_logic lab=G2L}
C {devices/lab_pin.sym} 1680 -580 0 0 {name=l94 sig_type=std_logic lab=G2LB}
C {devices/lab_pin.sym} 1720 -610 0 1 {name=l95 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 1720 -580 0 1 {name=l96 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -100 0 0 {name=CFA[39:0] W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -130 0 1 {name=l97 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 0 -70 0 1 {name=l98 sig_type=std_logic lab=BA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=CFB[39:0] W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l99 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l100 sig_type=std_logic lab=BB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -100 0 0 {name=CDU[3:0] W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 600 -130 0 1 {name=l101 sig_type=std_logic lab=VTOP}
C {devices/lab_pin.sym} 600 -70 0 1 {name=l102 sig_type=std_logic lab=VMID}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CDL[3:0] W=25 L=25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l103 sig_type=std_logic lab=VMID}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l104 sig_type=std_logic lab=VSS}
