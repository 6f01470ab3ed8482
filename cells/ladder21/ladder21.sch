v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ladder21: 2:1 ladder, small form (COVAST)} 120 50 0 0 0.6 0.6 {}
T {Power path: VTOP - S1 - flying top plate T - S3 - VMID - S2 - bottom plate B - S4 - VSS.
Phase 1 (S1A S2A S3B S4B on): CFA between VTOP and VMID, CFB between VMID and VSS;
phase 2 swaps them. Upper-domain nMOS (S3A, S3B, upper drivers) sit in a deep n-well:
body at VMID. Sizes: the .param values of ladder21_sizes.spice (from sizing.json);
each capacitor array is one vector instance, one unit device per unit the layout draws.} 120 110 0 0 0.25 0.25 {}
C {devices/iopin.sym} -900 -1000 0 1 {name=p1 lab=VTOP}
C {devices/iopin.sym} -900 -500 0 1 {name=p2 lab=VMID}
C {devices/iopin.sym} -900 0 0 1 {name=p3 lab=VSS}
C {ladder21/ladder21_drv.sym} -700 -750 0 0 {name=XDRV_P1U}
N -700 -810 -700 -1000 {lab=VTOP}
N -700 -690 -700 -500 {lab=VMID}
N -780 -750 -820 -750 {lab=P1U}
C {devices/iopin.sym} -820 -750 0 1 {name=p5 lab=P1U}
N -620 -770 -580 -770 {lab=G1UB}
C {devices/lab_pin.sym} -580 -770 0 1 {name=l1 sig_type=std_logic lab=G1UB}
N -620 -730 -580 -730 {lab=G1U}
C {devices/lab_pin.sym} -580 -730 0 1 {name=l2 sig_type=std_logic lab=G1U}
C {ladder21/ladder21_drv.sym} -330 -750 0 0 {name=XDRV_P2U}
N -330 -810 -330 -1000 {lab=VTOP}
N -330 -690 -330 -500 {lab=VMID}
N -410 -750 -450 -750 {lab=P2U}
C {devices/iopin.sym} -450 -750 0 1 {name=p6 lab=P2U}
N -250 -770 -210 -770 {lab=G2UB}
C {devices/lab_pin.sym} -210 -770 0 1 {name=l3 sig_type=std_logic lab=G2UB}
N -250 -730 -210 -730 {lab=G2U}
C {devices/lab_pin.sym} -210 -730 0 1 {name=l4 sig_type=std_logic lab=G2U}
C {ladder21/ladder21_drv.sym} -700 -250 0 0 {name=XDRV_P1L}
N -700 -310 -700 -500 {lab=VMID}
N -700 -190 -700 0 {lab=VSS}
N -780 -250 -820 -250 {lab=P1L}
C {devices/iopin.sym} -820 -250 0 1 {name=p7 lab=P1L}
N -620 -270 -580 -270 {lab=G1LB}
C {devices/lab_pin.sym} -580 -270 0 1 {name=l5 sig_type=std_logic lab=G1LB}
N -620 -230 -580 -230 {lab=G1L}
C {devices/lab_pin.sym} -580 -230 0 1 {name=l6 sig_type=std_logic lab=G1L}
C {ladder21/ladder21_drv.sym} -330 -250 0 0 {name=XDRV_P2L}
N -330 -310 -330 -500 {lab=VMID}
N -330 -190 -330 0 {lab=VSS}
N -410 -250 -450 -250 {lab=P2L}
C {devices/iopin.sym} -450 -250 0 1 {name=p8 lab=P2L}
N -250 -270 -210 -270 {lab=G2LB}
C {devices/lab_pin.sym} -210 -270 0 1 {name=l7 sig_type=std_logic lab=G2LB}
N -250 -230 -210 -230 {lab=G2L}
C {devices/lab_pin.sym} -210 -230 0 1 {name=l8 sig_type=std_logic lab=G2L}
C {sky130_fd_pr/pfet_01v8.sym} 100 -900 0 0 {name=S1A
L=\{S1_L\}
W=\{S1_W\}
nf=\{S1_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -700 0 0 {name=S3A
L=\{S3_L\}
W=\{S3_W\}
nf=\{S3_NF\}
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
C {sky130_fd_pr/pfet_01v8.sym} 100 -400 0 0 {name=S2A
L=\{S2_L\}
W=\{S2_W\}
nf=\{S2_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} 100 -200 0 0 {name=S4A
L=\{S4_L\}
W=\{S4_W\}
nf=\{S4_NF\}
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
N 120 -930 120 -1000 {lab=VTOP}
N 120 -900 150 -900 {lab=VTOP}
N 150 -900 150 -930 {lab=VTOP}
N 150 -930 120 -930 {lab=VTOP}
N 120 -670 120 -500 {lab=VMID}
N 120 -700 150 -700 {lab=VMID}
N 150 -700 150 -670 {lab=VMID}
N 150 -670 120 -670 {lab=VMID}
N 120 -430 120 -500 {lab=VMID}
N 120 -400 150 -400 {lab=VMID}
N 150 -400 150 -430 {lab=VMID}
N 150 -430 120 -430 {lab=VMID}
N 120 -170 120 0 {lab=VSS}
N 120 -200 150 -200 {lab=VSS}
N 150 -200 150 -170 {lab=VSS}
N 150 -170 120 -170 {lab=VSS}
N 120 -870 120 -800 {lab=TA}
N 120 -730 120 -800 {lab=TA}
N 120 -370 120 -300 {lab=BA}
N 120 -230 120 -300 {lab=BA}
N 120 -800 160 -800 {lab=TA}
N 160 -800 260 -800 {lab=TA}
N 120 -300 160 -300 {lab=BA}
N 160 -300 260 -300 {lab=BA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 260 -650 0 0 {name=CFA[46:0] W=\{CF_W\} L=\{CF_L\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 260 -800 260 -680 {lab=TA}
N 260 -620 260 -300 {lab=BA}
C {devices/lab_pin.sym} 160 -800 0 1 {name=l9 sig_type=std_logic lab=TA}
C {devices/lab_pin.sym} 160 -300 0 1 {name=l10 sig_type=std_logic lab=BA}
N 80 -900 40 -900 {lab=G1UB}
C {devices/lab_pin.sym} 40 -900 0 0 {name=l11 sig_type=std_logic lab=G1UB}
N 80 -700 40 -700 {lab=G2U}
C {devices/lab_pin.sym} 40 -700 0 0 {name=l12 sig_type=std_logic lab=G2U}
N 80 -400 40 -400 {lab=G1LB}
C {devices/lab_pin.sym} 40 -400 0 0 {name=l13 sig_type=std_logic lab=G1LB}
N 80 -200 40 -200 {lab=G2L}
C {devices/lab_pin.sym} 40 -200 0 0 {name=l14 sig_type=std_logic lab=G2L}
C {sky130_fd_pr/pfet_01v8.sym} 500 -900 0 0 {name=S1B
L=\{S1_L\}
W=\{S1_W\}
nf=\{S1_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -700 0 0 {name=S3B
L=\{S3_L\}
W=\{S3_W\}
nf=\{S3_NF\}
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
C {sky130_fd_pr/pfet_01v8.sym} 500 -400 0 0 {name=S2B
L=\{S2_L\}
W=\{S2_W\}
nf=\{S2_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -200 0 0 {name=S4B
L=\{S4_L\}
W=\{S4_W\}
nf=\{S4_NF\}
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
N 520 -930 520 -1000 {lab=VTOP}
N 520 -900 550 -900 {lab=VTOP}
N 550 -900 550 -930 {lab=VTOP}
N 550 -930 520 -930 {lab=VTOP}
N 520 -670 520 -500 {lab=VMID}
N 520 -700 550 -700 {lab=VMID}
N 550 -700 550 -670 {lab=VMID}
N 550 -670 520 -670 {lab=VMID}
N 520 -430 520 -500 {lab=VMID}
N 520 -400 550 -400 {lab=VMID}
N 550 -400 550 -430 {lab=VMID}
N 550 -430 520 -430 {lab=VMID}
N 520 -170 520 0 {lab=VSS}
N 520 -200 550 -200 {lab=VSS}
N 550 -200 550 -170 {lab=VSS}
N 550 -170 520 -170 {lab=VSS}
N 520 -870 520 -800 {lab=TB}
N 520 -730 520 -800 {lab=TB}
N 520 -370 520 -300 {lab=BB}
N 520 -230 520 -300 {lab=BB}
N 520 -800 560 -800 {lab=TB}
N 560 -800 660 -800 {lab=TB}
N 520 -300 560 -300 {lab=BB}
N 560 -300 660 -300 {lab=BB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 660 -650 0 0 {name=CFB[46:0] W=\{CF_W\} L=\{CF_L\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 660 -800 660 -680 {lab=TB}
N 660 -620 660 -300 {lab=BB}
C {devices/lab_pin.sym} 560 -800 0 1 {name=l15 sig_type=std_logic lab=TB}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l16 sig_type=std_logic lab=BB}
N 480 -900 440 -900 {lab=G2UB}
C {devices/lab_pin.sym} 440 -900 0 0 {name=l17 sig_type=std_logic lab=G2UB}
N 480 -700 440 -700 {lab=G1U}
C {devices/lab_pin.sym} 440 -700 0 0 {name=l18 sig_type=std_logic lab=G1U}
N 480 -400 440 -400 {lab=G2LB}
C {devices/lab_pin.sym} 440 -400 0 0 {name=l19 sig_type=std_logic lab=G2LB}
N 480 -200 440 -200 {lab=G1L}
C {devices/lab_pin.sym} 440 -200 0 0 {name=l20 sig_type=std_logic lab=G1L}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -750 0 0 {name=CDU[3:0] W=\{CD_W\} L=\{CD_L\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -250 0 0 {name=CDL[3:0] W=\{CD_W\} L=\{CD_L\} MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 900 -780 900 -1000 {lab=VTOP}
N 900 -720 900 -500 {lab=VMID}
N 900 -280 900 -500 {lab=VMID}
N 900 -220 900 0 {lab=VSS}
N -900 -1000 -700 -1000 {lab=VTOP}
N -700 -1000 -330 -1000 {lab=VTOP}
N -330 -1000 120 -1000 {lab=VTOP}
N 120 -1000 520 -1000 {lab=VTOP}
N 520 -1000 900 -1000 {lab=VTOP}
N -900 -500 -700 -500 {lab=VMID}
N -700 -500 -330 -500 {lab=VMID}
N -330 -500 120 -500 {lab=VMID}
N 120 -500 520 -500 {lab=VMID}
N 520 -500 900 -500 {lab=VMID}
N -900 0 -700 0 {lab=VSS}
N -700 0 -330 0 {lab=VSS}
N -330 0 120 0 {lab=VSS}
N 120 0 520 0 {lab=VSS}
N 520 0 900 0 {lab=VSS}
C {devices/title.sym} -900 200 0 0 {name=l0 author="COVAST ladder21: 2:1 ladder, small form"}
