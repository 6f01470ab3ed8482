v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clkcmp: clocked comparator (StrongARM latch + NAND SR latch), COVAST} -700 -620 0 0 0.6 0.6 {}
T {CLK low: reset (RSTO pulls SETB, RSTB and RSTI pulls XP, XN to VDD; the SR latch holds OUTP/OUTN).
CLK rising: the tail turns on, the input pair discharges XP/XN, the cross-coupled pair regenerates;
SETB falls when V(INP) > V(INN) and sets OUTP = 1 (OUTN = 0); RSTB falls otherwise.
In each NAND2 the StrongARM output drives the nFET next to VSS (a state-independent load).
XDUM: the two dummy fingers at the ends of the input pair's row (drain on TAIL, gate/source at VSS).
Supply: the lower domain (1.1-1.3 V); 1.8 V devices. Sizes: the .param values of clkcmp_sizes.spice
(written from sizing.json by python -m covast.sizing.clkcmp).} -700 -560 0 0 0.25 0.25 {}
C {devices/ipin.sym} -700 -20 0 0 {name=p1 lab=INP}
C {devices/ipin.sym} 700 -20 0 1 {name=p2 lab=INN}
C {devices/ipin.sym} -700 140 0 0 {name=p3 lab=CLK}
C {devices/opin.sym} 1300 -260 0 0 {name=p4 lab=OUTP}
C {devices/opin.sym} 1300 60 0 0 {name=p5 lab=OUTN}
C {devices/iopin.sym} -700 -400 0 1 {name=p6 lab=VDD}
C {devices/iopin.sym} -700 400 0 1 {name=p7 lab=VSS}
N -700 -400 560 -400 {lab=VDD}
N -700 400 560 400 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -160 -300 0 1 {name=LPP
L=\{LATP_L\}
W=\{LATP_W\}
nf=\{LATP_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} -160 -160 0 1 {name=LNP
L=\{LATN_L\}
W=\{LATN_W\}
nf=\{LATN_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} -200 -20 0 0 {name=INP
L=\{PAIR_L\}
W=\{PAIR_W\}
nf=\{PAIR_NF\}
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
N -180 -400 -180 -330 {lab=VDD}
N -180 -270 -180 -190 {lab=SETB}
N -180 -130 -180 -50 {lab=XP}
N -180 10 -180 60 {lab=TAIL}
N -180 -300 -220 -300 {lab=VDD}
C {devices/lab_pin.sym} -220 -300 0 0 {name=l1 sig_type=std_logic lab=VDD}
N -180 -160 -220 -160 {lab=VSS}
C {devices/lab_pin.sym} -220 -160 0 0 {name=l2 sig_type=std_logic lab=VSS}
N -180 -20 -140 -20 {lab=VSS}
C {devices/lab_pin.sym} -140 -20 0 1 {name=l3 sig_type=std_logic lab=VSS}
N -140 -300 -80 -300 {lab=RSTB}
C {devices/lab_pin.sym} -80 -300 0 1 {name=l4 sig_type=std_logic lab=RSTB}
N -140 -160 -80 -160 {lab=RSTB}
C {devices/lab_pin.sym} -80 -160 0 1 {name=l5 sig_type=std_logic lab=RSTB}
N -220 -20 -700 -20 {lab=INP}
C {sky130_fd_pr/pfet_01v8.sym} 160 -300 0 0 {name=LPN
L=\{LATP_L\}
W=\{LATP_W\}
nf=\{LATP_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} 160 -160 0 0 {name=LNN
L=\{LATN_L\}
W=\{LATN_W\}
nf=\{LATN_NF\}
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
C {sky130_fd_pr/nfet_01v8.sym} 200 -20 0 1 {name=INN
L=\{PAIR_L\}
W=\{PAIR_W\}
nf=\{PAIR_NF\}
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
N 180 -400 180 -330 {lab=VDD}
N 180 -270 180 -190 {lab=RSTB}
N 180 -130 180 -50 {lab=XN}
N 180 10 180 60 {lab=TAIL}
N 180 -300 220 -300 {lab=VDD}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l6 sig_type=std_logic lab=VDD}
N 180 -160 220 -160 {lab=VSS}
C {devices/lab_pin.sym} 220 -160 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 180 -20 140 -20 {lab=VSS}
C {devices/lab_pin.sym} 140 -20 0 0 {name=l8 sig_type=std_logic lab=VSS}
N 140 -300 80 -300 {lab=SETB}
C {devices/lab_pin.sym} 80 -300 0 0 {name=l9 sig_type=std_logic lab=SETB}
N 140 -160 80 -160 {lab=SETB}
C {devices/lab_pin.sym} 80 -160 0 0 {name=l10 sig_type=std_logic lab=SETB}
N 220 -20 700 -20 {lab=INN}
N -180 60 180 60 {lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} -20 140 0 0 {name=TAIL
L=\{TAIL_L\}
W=\{TAIL_W\}
nf=\{TAIL_NF\}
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
N 0 60 0 110 {lab=TAIL}
N 0 170 0 400 {lab=VSS}
N 0 140 40 140 {lab=VSS}
C {devices/lab_pin.sym} 40 140 0 1 {name=l11 sig_type=std_logic lab=VSS}
N -40 140 -700 140 {lab=CLK}
C {sky130_fd_pr/nfet_01v8.sym} 260 140 0 0 {name=DUM
L=\{DUM_L\}
W=\{DUM_W\}
nf=\{DUM_NF\}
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
N 280 110 280 60 {lab=TAIL}
N 180 60 280 60 {lab=TAIL}
N 280 170 280 400 {lab=VSS}
N 280 140 320 140 {lab=VSS}
C {devices/lab_pin.sym} 320 140 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 240 140 200 140 {lab=VSS}
C {devices/lab_pin.sym} 200 140 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -320 -300 0 0 {name=RSP
L=\{RSTO_L\}
W=\{RSTO_W\}
nf=\{RSTO_NF\}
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
N -300 -400 -300 -330 {lab=VDD}
N -300 -270 -300 -230 {lab=SETB}
N -300 -230 -180 -230 {lab=SETB}
N -300 -300 -260 -300 {lab=VDD}
C {devices/lab_pin.sym} -260 -300 0 1 {name=l14 sig_type=std_logic lab=VDD}
N -340 -300 -380 -300 {lab=CLK}
C {devices/lab_pin.sym} -380 -300 0 0 {name=l15 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 320 -300 0 1 {name=RSN
L=\{RSTO_L\}
W=\{RSTO_W\}
nf=\{RSTO_NF\}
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
N 300 -400 300 -330 {lab=VDD}
N 300 -270 300 -230 {lab=RSTB}
N 300 -230 180 -230 {lab=RSTB}
N 300 -300 260 -300 {lab=VDD}
C {devices/lab_pin.sym} 260 -300 0 0 {name=l16 sig_type=std_logic lab=VDD}
N 340 -300 380 -300 {lab=CLK}
C {devices/lab_pin.sym} 380 -300 0 1 {name=l17 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} -480 -300 0 0 {name=RXP
L=\{RSTI_L\}
W=\{RSTI_W\}
nf=\{RSTI_NF\}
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
N -460 -400 -460 -330 {lab=VDD}
N -460 -270 -460 -90 {lab=XP}
N -460 -90 -180 -90 {lab=XP}
N -460 -300 -420 -300 {lab=VDD}
C {devices/lab_pin.sym} -420 -300 0 1 {name=l18 sig_type=std_logic lab=VDD}
N -500 -300 -540 -300 {lab=CLK}
C {devices/lab_pin.sym} -540 -300 0 0 {name=l19 sig_type=std_logic lab=CLK}
C {sky130_fd_pr/pfet_01v8.sym} 480 -300 0 1 {name=RXN
L=\{RSTI_L\}
W=\{RSTI_W\}
nf=\{RSTI_NF\}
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
N 460 -400 460 -330 {lab=VDD}
N 460 -270 460 -90 {lab=XN}
N 460 -90 180 -90 {lab=XN}
N 460 -300 420 -300 {lab=VDD}
C {devices/lab_pin.sym} 420 -300 0 0 {name=l20 sig_type=std_logic lab=VDD}
N 500 -300 540 -300 {lab=CLK}
C {devices/lab_pin.sym} 540 -300 0 1 {name=l21 sig_type=std_logic lab=CLK}
C {devices/lab_pin.sym} -300 -230 0 0 {name=l22 sig_type=std_logic lab=SETB}
C {devices/lab_pin.sym} 300 -230 0 1 {name=l23 sig_type=std_logic lab=RSTB}
C {devices/lab_pin.sym} -460 -90 0 0 {name=l24 sig_type=std_logic lab=XP}
C {devices/lab_pin.sym} 460 -90 0 1 {name=l25 sig_type=std_logic lab=XN}
C {devices/lab_pin.sym} 0 60 0 1 {name=l26 sig_type=std_logic lab=TAIL}
C {clkcmp/clkcmp_nand2.sym} 950 -220 0 0 {name=XSRP}
N 870 -240 810 -240 {lab=SETB}
C {devices/lab_pin.sym} 810 -240 0 0 {name=l27 sig_type=std_logic lab=SETB}
N 870 -200 810 -200 {lab=OUTN}
C {devices/lab_pin.sym} 810 -200 0 0 {name=l28 sig_type=std_logic lab=OUTN}
N 950 -280 950 -320 {lab=VDD}
C {devices/lab_pin.sym} 950 -320 0 1 {name=l29 sig_type=std_logic lab=VDD}
N 950 -160 950 -120 {lab=VSS}
C {devices/lab_pin.sym} 950 -120 0 1 {name=l30 sig_type=std_logic lab=VSS}
N 1030 -220 1200 -220 {lab=OUTP}
N 1200 -220 1200 -260 {lab=OUTP}
N 1200 -260 1300 -260 {lab=OUTP}
C {clkcmp/clkcmp_nand2.sym} 950 100 0 0 {name=XSRN}
N 870 80 810 80 {lab=RSTB}
C {devices/lab_pin.sym} 810 80 0 0 {name=l31 sig_type=std_logic lab=RSTB}
N 870 120 810 120 {lab=OUTP}
C {devices/lab_pin.sym} 810 120 0 0 {name=l32 sig_type=std_logic lab=OUTP}
N 950 40 950 0 {lab=VDD}
C {devices/lab_pin.sym} 950 0 0 1 {name=l33 sig_type=std_logic lab=VDD}
N 950 160 950 200 {lab=VSS}
C {devices/lab_pin.sym} 950 200 0 1 {name=l34 sig_type=std_logic lab=VSS}
N 1030 100 1200 100 {lab=OUTN}
N 1200 100 1200 60 {lab=OUTN}
N 1200 60 1300 60 {lab=OUTN}
T {SR latch: OUTP = NAND(SETB, OUTN), OUTN = NAND(RSTB, OUTP)} 820 -420 0 0 0.25 0.25 {}
