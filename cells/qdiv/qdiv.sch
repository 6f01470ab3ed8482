v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {qdiv: duty-cycled res_xhigh_po divider of the quantizer (COVAST)} -900 -1150 0 0 0.6 0.6 {}
T {EN high: MN pulls GP to VSS, MP (thick pFET) joins VIN to TOP; the tap string's five segments
(VSS-T4, T4-T3, T3-T2, T2-T1, T1-TOP, 6, 2, 1, 1, 11 devices) give the taps; MR joins the reference string (RB-VREF, VREF-VDD) to VSS;
comparator i's reference node Ri hangs from VREF on one device RIi (its capacitance Ti's).
EN low: the pull-up holds GP at VIN, no current. MIM units: 3 on each tap and each Ri, 12 on VREF (the comparators' kick).
Sizes: the .param values of qdiv_sizes.spice (from sizing.json); each segment is one vector
instance of devices of one length <segment>_L; two dummies (RD_L, the longest string device) per
segment and two for RI1..RI4 (one block in the layout), tied to VSS.} -900 -1090 0 0 0.25 0.25 {}
C {devices/iopin.sym} -1000 -900 0 1 {name=p1 lab=VIN}
N -1000 -900 -940 -900 {lab=VIN}
C {devices/lab_pin.sym} -940 -900 0 1 {name=l1 sig_type=std_logic lab=VIN}
C {devices/iopin.sym} -1000 -850 0 1 {name=p2 lab=EN}
N -1000 -850 -940 -850 {lab=EN}
C {devices/lab_pin.sym} -940 -850 0 1 {name=l2 sig_type=std_logic lab=EN}
C {devices/iopin.sym} -1000 -800 0 1 {name=p3 lab=VDD}
N -1000 -800 -940 -800 {lab=VDD}
C {devices/lab_pin.sym} -940 -800 0 1 {name=l3 sig_type=std_logic lab=VDD}
C {devices/iopin.sym} -1000 -750 0 1 {name=p4 lab=VSS}
N -1000 -750 -940 -750 {lab=VSS}
C {devices/lab_pin.sym} -940 -750 0 1 {name=l4 sig_type=std_logic lab=VSS}
C {devices/iopin.sym} -1000 -700 0 1 {name=p5 lab=T1}
N -1000 -700 -940 -700 {lab=T1}
C {devices/lab_pin.sym} -940 -700 0 1 {name=l5 sig_type=std_logic lab=T1}
C {devices/iopin.sym} -1000 -650 0 1 {name=p6 lab=T2}
N -1000 -650 -940 -650 {lab=T2}
C {devices/lab_pin.sym} -940 -650 0 1 {name=l6 sig_type=std_logic lab=T2}
C {devices/iopin.sym} -1000 -600 0 1 {name=p7 lab=T3}
N -1000 -600 -940 -600 {lab=T3}
C {devices/lab_pin.sym} -940 -600 0 1 {name=l7 sig_type=std_logic lab=T3}
C {devices/iopin.sym} -1000 -550 0 1 {name=p8 lab=T4}
N -1000 -550 -940 -550 {lab=T4}
C {devices/lab_pin.sym} -940 -550 0 1 {name=l8 sig_type=std_logic lab=T4}
C {devices/iopin.sym} -1000 -500 0 1 {name=p9 lab=R1}
N -1000 -500 -940 -500 {lab=R1}
C {devices/lab_pin.sym} -940 -500 0 1 {name=l9 sig_type=std_logic lab=R1}
C {devices/iopin.sym} -1000 -450 0 1 {name=p10 lab=R2}
N -1000 -450 -940 -450 {lab=R2}
C {devices/lab_pin.sym} -940 -450 0 1 {name=l10 sig_type=std_logic lab=R2}
C {devices/iopin.sym} -1000 -400 0 1 {name=p11 lab=R3}
N -1000 -400 -940 -400 {lab=R3}
C {devices/lab_pin.sym} -940 -400 0 1 {name=l11 sig_type=std_logic lab=R3}
C {devices/iopin.sym} -1000 -350 0 1 {name=p12 lab=R4}
N -1000 -350 -940 -350 {lab=R4}
C {devices/lab_pin.sym} -940 -350 0 1 {name=l12 sig_type=std_logic lab=R4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} -20 -820 0 0 {name=MP
L=\{MP_L\}
W=\{MP_W\}
nf=\{MP_NF\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 0 -790 0 -760 {lab=TOP}
C {devices/lab_pin.sym} 0 -760 0 1 {name=l13 sig_type=std_logic lab=TOP}
N 0 -850 0 -880 {lab=VIN}
C {devices/lab_pin.sym} 0 -880 0 1 {name=l14 sig_type=std_logic lab=VIN}
N -40 -820 -80 -820 {lab=GP}
C {devices/lab_pin.sym} -80 -820 0 0 {name=l15 sig_type=std_logic lab=GP}
N 0 -820 50 -820 {lab=VIN}
C {devices/lab_pin.sym} 50 -820 0 1 {name=l16 sig_type=std_logic lab=VIN}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -700 0 0 {name=RS4[10:0]
L=\{RS4_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 0 -730 0 -750 {lab=TOP,rs4[10:1]}
C {devices/lab_pin.sym} 0 -750 0 1 {name=l17 sig_type=std_logic lab=TOP,rs4[10:1]}
N 0 -670 0 -650 {lab=rs4[10:1],T1}
C {devices/lab_pin.sym} 0 -650 0 1 {name=l18 sig_type=std_logic lab=rs4[10:1],T1}
N -20 -700 -60 -700 {lab=VSS}
C {devices/lab_pin.sym} -60 -700 0 0 {name=l19 sig_type=std_logic lab=VSS}
T {11 units} 20 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -560 0 0 {name=RS3
L=\{RS3_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 0 -590 0 -610 {lab=T1}
C {devices/lab_pin.sym} 0 -610 0 1 {name=l20 sig_type=std_logic lab=T1}
N 0 -530 0 -510 {lab=T2}
C {devices/lab_pin.sym} 0 -510 0 1 {name=l21 sig_type=std_logic lab=T2}
N -20 -560 -60 -560 {lab=VSS}
C {devices/lab_pin.sym} -60 -560 0 0 {name=l22 sig_type=std_logic lab=VSS}
T {1 unit} 20 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -420 0 0 {name=RS2
L=\{RS2_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 0 -450 0 -470 {lab=T2}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l23 sig_type=std_logic lab=T2}
N 0 -390 0 -370 {lab=T3}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l24 sig_type=std_logic lab=T3}
N -20 -420 -60 -420 {lab=VSS}
C {devices/lab_pin.sym} -60 -420 0 0 {name=l25 sig_type=std_logic lab=VSS}
T {1 unit} 20 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -280 0 0 {name=RS1[1:0]
L=\{RS1_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 0 -310 0 -330 {lab=T3,rs1[1:1]}
C {devices/lab_pin.sym} 0 -330 0 1 {name=l26 sig_type=std_logic lab=T3,rs1[1:1]}
N 0 -250 0 -230 {lab=rs1[1:1],T4}
C {devices/lab_pin.sym} 0 -230 0 1 {name=l27 sig_type=std_logic lab=rs1[1:1],T4}
N -20 -280 -60 -280 {lab=VSS}
C {devices/lab_pin.sym} -60 -280 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {2 units} 20 -290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 0 -140 0 0 {name=RS0[5:0]
L=\{RS0_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 0 -170 0 -190 {lab=T4,rs0[5:1]}
C {devices/lab_pin.sym} 0 -190 0 1 {name=l29 sig_type=std_logic lab=T4,rs0[5:1]}
N 0 -110 0 -90 {lab=rs0[5:1],VSS}
C {devices/lab_pin.sym} 0 -90 0 1 {name=l30 sig_type=std_logic lab=rs0[5:1],VSS}
N -20 -140 -60 -140 {lab=VSS}
C {devices/lab_pin.sym} -60 -140 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {6 units} 20 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} -400 -820 0 0 {name=RPU[3:0]
L=\{RPU_L\}
model=res_xhigh_po_0p35
spiceprefix=X
mult=1}
N -400 -850 -400 -870 {lab=VIN,rpu[3:1]}
C {devices/lab_pin.sym} -400 -870 0 1 {name=l32 sig_type=std_logic lab=VIN,rpu[3:1]}
N -400 -790 -400 -770 {lab=rpu[3:1],GP}
C {devices/lab_pin.sym} -400 -770 0 1 {name=l33 sig_type=std_logic lab=rpu[3:1],GP}
N -420 -820 -460 -820 {lab=VSS}
C {devices/lab_pin.sym} -460 -820 0 0 {name=l34 sig_type=std_logic lab=VSS}
T {4 units} -380 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} -420 -600 0 0 {name=MN
L=\{MN_L\}
W=\{MN_W\}
nf=\{MN_NF\}
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
N -400 -630 -400 -660 {lab=GP}
C {devices/lab_pin.sym} -400 -660 0 1 {name=l35 sig_type=std_logic lab=GP}
N -400 -570 -400 -540 {lab=VSS}
C {devices/lab_pin.sym} -400 -540 0 1 {name=l36 sig_type=std_logic lab=VSS}
N -440 -600 -480 -600 {lab=EN}
C {devices/lab_pin.sym} -480 -600 0 0 {name=l37 sig_type=std_logic lab=EN}
N -400 -600 -350 -600 {lab=VSS}
C {devices/lab_pin.sym} -350 -600 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 -820 0 0 {name=RR1
L=\{RR1_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 400 -850 400 -870 {lab=VDD}
C {devices/lab_pin.sym} 400 -870 0 1 {name=l39 sig_type=std_logic lab=VDD}
N 400 -790 400 -770 {lab=VREF}
C {devices/lab_pin.sym} 400 -770 0 1 {name=l40 sig_type=std_logic lab=VREF}
N 380 -820 340 -820 {lab=VSS}
C {devices/lab_pin.sym} 340 -820 0 0 {name=l41 sig_type=std_logic lab=VSS}
T {1 unit} 420 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 -680 0 0 {name=RR0[1:0]
L=\{RR0_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 400 -710 400 -730 {lab=VREF,rr0[1:1]}
C {devices/lab_pin.sym} 400 -730 0 1 {name=l42 sig_type=std_logic lab=VREF,rr0[1:1]}
N 400 -650 400 -630 {lab=rr0[1:1],RB}
C {devices/lab_pin.sym} 400 -630 0 1 {name=l43 sig_type=std_logic lab=rr0[1:1],RB}
N 380 -680 340 -680 {lab=VSS}
C {devices/lab_pin.sym} 340 -680 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {2 units} 420 -690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 380 -520 0 0 {name=MR
L=\{MR_L\}
W=\{MR_W\}
nf=\{MR_NF\}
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
N 400 -550 400 -580 {lab=RB}
C {devices/lab_pin.sym} 400 -580 0 1 {name=l45 sig_type=std_logic lab=RB}
N 400 -490 400 -460 {lab=VSS}
C {devices/lab_pin.sym} 400 -460 0 1 {name=l46 sig_type=std_logic lab=VSS}
N 360 -520 320 -520 {lab=EN}
C {devices/lab_pin.sym} 320 -520 0 0 {name=l47 sig_type=std_logic lab=EN}
N 400 -520 450 -520 {lab=VSS}
C {devices/lab_pin.sym} 450 -520 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 -380 0 0 {name=RI1
L=\{RI1_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 400 -410 400 -430 {lab=R1}
C {devices/lab_pin.sym} 400 -430 0 1 {name=l49 sig_type=std_logic lab=R1}
N 400 -350 400 -330 {lab=VREF}
C {devices/lab_pin.sym} 400 -330 0 1 {name=l50 sig_type=std_logic lab=VREF}
N 380 -380 340 -380 {lab=VSS}
C {devices/lab_pin.sym} 340 -380 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {1 unit} 420 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 -260 0 0 {name=RI2
L=\{RI2_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 400 -290 400 -310 {lab=R2}
C {devices/lab_pin.sym} 400 -310 0 1 {name=l52 sig_type=std_logic lab=R2}
N 400 -230 400 -210 {lab=VREF}
C {devices/lab_pin.sym} 400 -210 0 1 {name=l53 sig_type=std_logic lab=VREF}
N 380 -260 340 -260 {lab=VSS}
C {devices/lab_pin.sym} 340 -260 0 0 {name=l54 sig_type=std_logic lab=VSS}
T {1 unit} 420 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 -140 0 0 {name=RI3
L=\{RI3_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 400 -170 400 -190 {lab=R3}
C {devices/lab_pin.sym} 400 -190 0 1 {name=l55 sig_type=std_logic lab=R3}
N 400 -110 400 -90 {lab=VREF}
C {devices/lab_pin.sym} 400 -90 0 1 {name=l56 sig_type=std_logic lab=VREF}
N 380 -140 340 -140 {lab=VSS}
C {devices/lab_pin.sym} 340 -140 0 0 {name=l57 sig_type=std_logic lab=VSS}
T {1 unit} 420 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 400 -20 0 0 {name=RI4
L=\{RI4_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 400 -50 400 -70 {lab=R4}
C {devices/lab_pin.sym} 400 -70 0 1 {name=l58 sig_type=std_logic lab=R4}
N 400 10 400 30 {lab=VREF}
C {devices/lab_pin.sym} 400 30 0 1 {name=l59 sig_type=std_logic lab=VREF}
N 380 -20 340 -20 {lab=VSS}
C {devices/lab_pin.sym} 340 -20 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {1 unit} 420 -30 0 0 0.2 0.2 {}
T {R1..R4: one device each from VREF, no DC current;
Ri carries Ti's device and MIM capacitance} 460 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -820 0 0 {name=CT1[2:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 600 -850 600 -870 {lab=T1}
C {devices/lab_pin.sym} 600 -870 0 1 {name=l61 sig_type=std_logic lab=T1}
N 600 -790 600 -770 {lab=VSS}
C {devices/lab_pin.sym} 600 -770 0 1 {name=l62 sig_type=std_logic lab=VSS}
T {3 units} 620 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -700 0 0 {name=CT2[2:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 600 -730 600 -750 {lab=T2}
C {devices/lab_pin.sym} 600 -750 0 1 {name=l63 sig_type=std_logic lab=T2}
N 600 -670 600 -650 {lab=VSS}
C {devices/lab_pin.sym} 600 -650 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {3 units} 620 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -580 0 0 {name=CT3[2:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 600 -610 600 -630 {lab=T3}
C {devices/lab_pin.sym} 600 -630 0 1 {name=l65 sig_type=std_logic lab=T3}
N 600 -550 600 -530 {lab=VSS}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l66 sig_type=std_logic lab=VSS}
T {3 units} 620 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -460 0 0 {name=CT4[2:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 600 -490 600 -510 {lab=T4}
C {devices/lab_pin.sym} 600 -510 0 1 {name=l67 sig_type=std_logic lab=T4}
N 600 -430 600 -410 {lab=VSS}
C {devices/lab_pin.sym} 600 -410 0 1 {name=l68 sig_type=std_logic lab=VSS}
T {3 units} 620 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -340 0 0 {name=CR1[2:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 600 -370 600 -390 {lab=R1}
C {devices/lab_pin.sym} 600 -390 0 1 {name=l69 sig_type=std_logic lab=R1}
N 600 -310 600 -290 {lab=VSS}
C {devices/lab_pin.sym} 600 -290 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {3 units} 620 -350 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -820 0 0 {name=CR2[2:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 760 -850 760 -870 {lab=R2}
C {devices/lab_pin.sym} 760 -870 0 1 {name=l71 sig_type=std_logic lab=R2}
N 760 -790 760 -770 {lab=VSS}
C {devices/lab_pin.sym} 760 -770 0 1 {name=l72 sig_type=std_logic lab=VSS}
T {3 units} 780 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -700 0 0 {name=CR3[2:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 760 -730 760 -750 {lab=R3}
C {devices/lab_pin.sym} 760 -750 0 1 {name=l73 sig_type=std_logic lab=R3}
N 760 -670 760 -650 {lab=VSS}
C {devices/lab_pin.sym} 760 -650 0 1 {name=l74 sig_type=std_logic lab=VSS}
T {3 units} 780 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -580 0 0 {name=CR4[2:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 760 -610 760 -630 {lab=R4}
C {devices/lab_pin.sym} 760 -630 0 1 {name=l75 sig_type=std_logic lab=R4}
N 760 -550 760 -530 {lab=VSS}
C {devices/lab_pin.sym} 760 -530 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {3 units} 780 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 760 -460 0 0 {name=CV[11:0]
W=\{CM_W\}
L=\{CM_L\}
MF=1
model=cap_mim_m3_1
spiceprefix=X}
N 760 -490 760 -510 {lab=VREF}
C {devices/lab_pin.sym} 760 -510 0 1 {name=l77 sig_type=std_logic lab=VREF}
N 760 -430 760 -410 {lab=VSS}
C {devices/lab_pin.sym} 760 -410 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {12 units} 780 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 -820 0 0 {name=DRS0[1:0]
L=\{RD_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 960 -850 960 -870 {lab=VSS}
C {devices/lab_pin.sym} 960 -870 0 1 {name=l79 sig_type=std_logic lab=VSS}
N 960 -790 960 -770 {lab=VSS}
C {devices/lab_pin.sym} 960 -770 0 1 {name=l80 sig_type=std_logic lab=VSS}
N 940 -820 900 -820 {lab=VSS}
C {devices/lab_pin.sym} 900 -820 0 0 {name=l81 sig_type=std_logic lab=VSS}
T {2 units} 980 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 -700 0 0 {name=DRS1[1:0]
L=\{RD_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 960 -730 960 -750 {lab=VSS}
C {devices/lab_pin.sym} 960 -750 0 1 {name=l82 sig_type=std_logic lab=VSS}
N 960 -670 960 -650 {lab=VSS}
C {devices/lab_pin.sym} 960 -650 0 1 {name=l83 sig_type=std_logic lab=VSS}
N 940 -700 900 -700 {lab=VSS}
C {devices/lab_pin.sym} 900 -700 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {2 units} 980 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 -580 0 0 {name=DRS2[1:0]
L=\{RD_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 960 -610 960 -630 {lab=VSS}
C {devices/lab_pin.sym} 960 -630 0 1 {name=l85 sig_type=std_logic lab=VSS}
N 960 -550 960 -530 {lab=VSS}
C {devices/lab_pin.sym} 960 -530 0 1 {name=l86 sig_type=std_logic lab=VSS}
N 940 -580 900 -580 {lab=VSS}
C {devices/lab_pin.sym} 900 -580 0 0 {name=l87 sig_type=std_logic lab=VSS}
T {2 units} 980 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 960 -460 0 0 {name=DRS3[1:0]
L=\{RD_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 960 -490 960 -510 {lab=VSS}
C {devices/lab_pin.sym} 960 -510 0 1 {name=l88 sig_type=std_logic lab=VSS}
N 960 -430 960 -410 {lab=VSS}
C {devices/lab_pin.sym} 960 -410 0 1 {name=l89 sig_type=std_logic lab=VSS}
N 940 -460 900 -460 {lab=VSS}
C {devices/lab_pin.sym} 900 -460 0 0 {name=l90 sig_type=std_logic lab=VSS}
T {2 units} 980 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1120 -820 0 0 {name=DRS4[1:0]
L=\{RD_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 1120 -850 1120 -870 {lab=VSS}
C {devices/lab_pin.sym} 1120 -870 0 1 {name=l91 sig_type=std_logic lab=VSS}
N 1120 -790 1120 -770 {lab=VSS}
C {devices/lab_pin.sym} 1120 -770 0 1 {name=l92 sig_type=std_logic lab=VSS}
N 1100 -820 1060 -820 {lab=VSS}
C {devices/lab_pin.sym} 1060 -820 0 0 {name=l93 sig_type=std_logic lab=VSS}
T {2 units} 1140 -830 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1120 -700 0 0 {name=DRR0[1:0]
L=\{RD_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 1120 -730 1120 -750 {lab=VSS}
C {devices/lab_pin.sym} 1120 -750 0 1 {name=l94 sig_type=std_logic lab=VSS}
N 1120 -670 1120 -650 {lab=VSS}
C {devices/lab_pin.sym} 1120 -650 0 1 {name=l95 sig_type=std_logic lab=VSS}
N 1100 -700 1060 -700 {lab=VSS}
C {devices/lab_pin.sym} 1060 -700 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {2 units} 1140 -710 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1120 -580 0 0 {name=DRR1[1:0]
L=\{RD_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 1120 -610 1120 -630 {lab=VSS}
C {devices/lab_pin.sym} 1120 -630 0 1 {name=l97 sig_type=std_logic lab=VSS}
N 1120 -550 1120 -530 {lab=VSS}
C {devices/lab_pin.sym} 1120 -530 0 1 {name=l98 sig_type=std_logic lab=VSS}
N 1100 -580 1060 -580 {lab=VSS}
C {devices/lab_pin.sym} 1060 -580 0 0 {name=l99 sig_type=std_logic lab=VSS}
T {2 units} 1140 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po_5p73.sym} 1120 -460 0 0 {name=DRI[1:0]
L=\{RD_L\}
model=res_xhigh_po_5p73
spiceprefix=X
mult=1}
N 1120 -490 1120 -510 {lab=VSS}
C {devices/lab_pin.sym} 1120 -510 0 1 {name=l100 sig_type=std_logic lab=VSS}
N 1120 -430 1120 -410 {lab=VSS}
C {devices/lab_pin.sym} 1120 -410 0 1 {name=l101 sig_type=std_logic lab=VSS}
N 1100 -460 1060 -460 {lab=VSS}
C {devices/lab_pin.sym} 1060 -460 0 0 {name=l102 sig_type=std_logic lab=VSS}
T {2 units} 1140 -470 0 0 0.2 0.2 {}
T {layout dummies (both ends of every segment's block and of the block of RI1..RI4), tied to VSS} 920 -900 0 0 0.2 0.2 {}
