v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {qdiv testbench: VIN levels, EN pulses, the comparator inputs' load (COVAST)} -700 -560 0 0 0.5 0.5 {}
T {The cell qdiv (x1) with its supplies and one EN pulse per clock period t_q (EN high for t_en from each
period's start, at t0 + k t_q). VIN holds level k through pulse k and moves to the next level while EN is
low. Each tap T1..T4 and each reference node R1..R4 carries c_tap (one comparator input).
VSS is the bench's 0 V through VVSS. Every value is a .param of the run's deck (covast.benches.qdiv);
the ngspice control is benches/qdiv/qdiv_control.spice, filled in per run.} -700 -500 0 0 0.22 0.22 {}
C {qdiv/qdiv.sym} 0 0 0 0 {name=x1}
N -80 0 -140 0 {lab=vin}
C {devices/lab_pin.sym} -140 0 0 0 {name=l1 sig_type=std_logic lab=vin}
N -80 20 -140 20 {lab=en}
C {devices/lab_pin.sym} -140 20 0 0 {name=l2 sig_type=std_logic lab=en}
N -80 40 -140 40 {lab=vdd}
C {devices/lab_pin.sym} -140 40 0 0 {name=l3 sig_type=std_logic lab=vdd}
N -80 60 -140 60 {lab=vss}
C {devices/lab_pin.sym} -140 60 0 0 {name=l4 sig_type=std_logic lab=vss}
N 80 0 140 0 {lab=t1}
C {devices/lab_pin.sym} 140 0 0 1 {name=l5 sig_type=std_logic lab=t1}
N 80 20 140 20 {lab=t2}
C {devices/lab_pin.sym} 140 20 0 1 {name=l6 sig_type=std_logic lab=t2}
N 80 40 140 40 {lab=t3}
C {devices/lab_pin.sym} 140 40 0 1 {name=l7 sig_type=std_logic lab=t3}
N 80 60 140 60 {lab=t4}
C {devices/lab_pin.sym} 140 60 0 1 {name=l8 sig_type=std_logic lab=t4}
N 80 80 140 80 {lab=r1}
C {devices/lab_pin.sym} 140 80 0 1 {name=l9 sig_type=std_logic lab=r1}
N 80 100 140 100 {lab=r2}
C {devices/lab_pin.sym} 140 100 0 1 {name=l40 sig_type=std_logic lab=r2}
N 80 120 140 120 {lab=r3}
C {devices/lab_pin.sym} 140 120 0 1 {name=l41 sig_type=std_logic lab=r3}
N 80 140 140 140 {lab=r4}
C {devices/lab_pin.sym} 140 140 0 1 {name=l42 sig_type=std_logic lab=r4}
C {devices/vsource.sym} -600 250 0 0 {name=VVIN value="DC \{vin1\} PWL(0 \{vin1\} \{tv2a\} \{vin1\} \{tv2b\} \{vin2\} \{tv3a\} \{vin2\} \{tv3b\} \{vin3\} \{tv4a\} \{vin3\} \{tv4b\} \{vin4\})" savecurrent=true}
N -600 220 -600 190 {lab=vin}
C {devices/lab_pin.sym} -600 190 0 1 {name=l10 sig_type=std_logic lab=vin}
N -600 280 -600 310 {lab=0}
C {devices/lab_pin.sym} -600 310 0 1 {name=l11 sig_type=std_logic lab=0}
C {devices/vsource.sym} -450 250 0 0 {name=VVDD value="DC \{vdd\}" savecurrent=true}
N -450 220 -450 190 {lab=vdd}
C {devices/lab_pin.sym} -450 190 0 1 {name=l12 sig_type=std_logic lab=vdd}
N -450 280 -450 310 {lab=0}
C {devices/lab_pin.sym} -450 310 0 1 {name=l13 sig_type=std_logic lab=0}
C {devices/vsource.sym} -300 250 0 0 {name=VEN value="DC 0 PULSE(0 \{vdd\} \{t0\} \{t_edge\} \{t_edge\} \{t_en-t_edge\} \{t_q\})" savecurrent=true}
N -300 220 -300 190 {lab=en}
C {devices/lab_pin.sym} -300 190 0 1 {name=l14 sig_type=std_logic lab=en}
N -300 280 -300 310 {lab=0}
C {devices/lab_pin.sym} -300 310 0 1 {name=l15 sig_type=std_logic lab=0}
C {devices/vsource.sym} -150 250 0 0 {name=VVSS value="0" savecurrent=true}
N -150 220 -150 190 {lab=vss}
C {devices/lab_pin.sym} -150 190 0 1 {name=l16 sig_type=std_logic lab=vss}
N -150 280 -150 310 {lab=0}
C {devices/lab_pin.sym} -150 310 0 1 {name=l17 sig_type=std_logic lab=0}
C {devices/capa.sym} 50 250 0 0 {name=CT1 m=1 value=\{c_tap\}}
N 50 220 50 190 {lab=t1}
C {devices/lab_pin.sym} 50 190 0 1 {name=l18 sig_type=std_logic lab=t1}
N 50 280 50 310 {lab=vss}
C {devices/lab_pin.sym} 50 310 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/capa.sym} 170 250 0 0 {name=CT2 m=1 value=\{c_tap\}}
N 170 220 170 190 {lab=t2}
C {devices/lab_pin.sym} 170 190 0 1 {name=l20 sig_type=std_logic lab=t2}
N 170 280 170 310 {lab=vss}
C {devices/lab_pin.sym} 170 310 0 1 {name=l21 sig_type=std_logic lab=vss}
C {devices/capa.sym} 290 250 0 0 {name=CT3 m=1 value=\{c_tap\}}
N 290 220 290 190 {lab=t3}
C {devices/lab_pin.sym} 290 190 0 1 {name=l22 sig_type=std_logic lab=t3}
N 290 280 290 310 {lab=vss}
C {devices/lab_pin.sym} 290 310 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/capa.sym} 410 250 0 0 {name=CT4 m=1 value=\{c_tap\}}
N 410 220 410 190 {lab=t4}
C {devices/lab_pin.sym} 410 190 0 1 {name=l24 sig_type=std_logic lab=t4}
N 410 280 410 310 {lab=vss}
C {devices/lab_pin.sym} 410 310 0 1 {name=l25 sig_type=std_logic lab=vss}
C {devices/capa.sym} 530 250 0 0 {name=CR1 m=1 value=\{c_tap\}}
N 530 220 530 190 {lab=r1}
C {devices/lab_pin.sym} 530 190 0 1 {name=l26 sig_type=std_logic lab=r1}
N 530 280 530 310 {lab=vss}
C {devices/lab_pin.sym} 530 310 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/capa.sym} 650 250 0 0 {name=CR2 m=1 value=\{c_tap\}}
N 650 220 650 190 {lab=r2}
C {devices/lab_pin.sym} 650 190 0 1 {name=l45 sig_type=std_logic lab=r2}
N 650 280 650 310 {lab=vss}
C {devices/lab_pin.sym} 650 310 0 1 {name=l46 sig_type=std_logic lab=vss}
C {devices/capa.sym} 770 250 0 0 {name=CR3 m=1 value=\{c_tap\}}
N 770 220 770 190 {lab=r3}
C {devices/lab_pin.sym} 770 190 0 1 {name=l47 sig_type=std_logic lab=r3}
N 770 280 770 310 {lab=vss}
C {devices/lab_pin.sym} 770 310 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/capa.sym} 890 250 0 0 {name=CR4 m=1 value=\{c_tap\}}
N 890 220 890 190 {lab=r4}
C {devices/lab_pin.sym} 890 190 0 1 {name=l49 sig_type=std_logic lab=r4}
N 890 280 890 310 {lab=vss}
C {devices/lab_pin.sym} 890 310 0 1 {name=l50 sig_type=std_logic lab=vss}
C {devices/code_shown.sym} -700 380 0 0 {name=TIMES only_toplevel=true value="* the moments VIN moves from one level to the next (inside the EN-low part of a period)
.param tv2a='t0+t_q-t_move-t_lead' tv2b='t0+t_q-t_lead'
.param tv3a='t0+2*t_q-t_move-t_lead' tv3b='t0+2*t_q-t_lead'
.param tv4a='t0+3*t_q-t_move-t_lead' tv4b='t0+3*t_q-t_lead'"}
