v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {quant2b: 2-bit quantizer (COVAST)} -700 -520 0 0 0.6 0.6 {}
T {One duty-cycled divider (qdiv) and four clocked comparators (clkcmp) in the lower domain (VDD = VMID, VSS).
Comparator i compares tap Ti with its own reference node Ri (VREF behind one resistor, inside the divider):
Di = 1 when VIN is above threshold i = VREF / (fraction of VIN at Ti) (T1 the lowest).
D1..D4 is a thermometer code. EN powers the divider for its pulse; CLK rises inside it and falls with it.
OUTN of each comparator is the named net DiN (used by nothing). No devices of its own: sizes are the blocks'.} -700 -460 0 0 0.25 0.25 {}
C {qdiv/qdiv.sym} -400 0 0 0 {name=XDIV}
C {devices/iopin.sym} -700 0 0 1 {name=p1 lab=VIN}
C {devices/iopin.sym} -700 -120 0 1 {name=p2 lab=EN}
C {devices/iopin.sym} -700 -160 0 1 {name=p3 lab=CLK}
C {devices/iopin.sym} -700 -240 0 1 {name=p4 lab=VDD}
C {devices/iopin.sym} -700 -200 0 1 {name=p5 lab=VSS}
N -700 0 -480 0 {lab=VIN}
N -540 20 -480 20 {lab=EN}
C {devices/lab_pin.sym} -540 20 0 0 {name=l_div_EN sig_type=std_logic lab=EN}
N -540 40 -480 40 {lab=VDD}
C {devices/lab_pin.sym} -540 40 0 0 {name=l_div_VDD sig_type=std_logic lab=VDD}
N -540 60 -480 60 {lab=VSS}
C {devices/lab_pin.sym} -540 60 0 0 {name=l_div_VSS sig_type=std_logic lab=VSS}
C {clkcmp/clkcmp.sym} 200 -240 0 0 {name=XC1}
N -320 0 -260 0 {lab=T1}
N -260 0 -260 -280 {lab=T1}
N -260 -280 120 -280 {lab=T1}
N 80 -200 120 -200 {lab=CLK}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l_clk1 sig_type=std_logic lab=CLK}
N 200 -320 200 -340 {lab=VDD}
C {devices/lab_pin.sym} 200 -340 3 1 {name=l_vdd1 sig_type=std_logic lab=VDD}
N 200 -160 200 -140 {lab=VSS}
C {devices/lab_pin.sym} 200 -140 1 1 {name=l_vss1 sig_type=std_logic lab=VSS}
N 280 -260 360 -260 {lab=D1}
C {devices/iopin.sym} 360 -260 0 0 {name=p6 lab=D1}
N 280 -220 320 -220 {lab=D1N}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l_outn1 sig_type=std_logic lab=D1N}
C {clkcmp/clkcmp.sym} 200 10 0 0 {name=XC2}
N -320 20 -220 20 {lab=T2}
N -220 20 -220 -30 {lab=T2}
N -220 -30 120 -30 {lab=T2}
N 80 50 120 50 {lab=CLK}
C {devices/lab_pin.sym} 80 50 0 0 {name=l_clk2 sig_type=std_logic lab=CLK}
N 200 -70 200 -90 {lab=VDD}
C {devices/lab_pin.sym} 200 -90 3 1 {name=l_vdd2 sig_type=std_logic lab=VDD}
N 200 90 200 110 {lab=VSS}
C {devices/lab_pin.sym} 200 110 1 1 {name=l_vss2 sig_type=std_logic lab=VSS}
N 280 -10 360 -10 {lab=D2}
C {devices/iopin.sym} 360 -10 0 0 {name=p7 lab=D2}
N 280 30 320 30 {lab=D2N}
C {devices/lab_pin.sym} 320 30 0 1 {name=l_outn2 sig_type=std_logic lab=D2N}
C {clkcmp/clkcmp.sym} 200 260 0 0 {name=XC3}
N -320 40 -180 40 {lab=T3}
N -180 40 -180 220 {lab=T3}
N -180 220 120 220 {lab=T3}
N 80 300 120 300 {lab=CLK}
C {devices/lab_pin.sym} 80 300 0 0 {name=l_clk3 sig_type=std_logic lab=CLK}
N 200 180 200 160 {lab=VDD}
C {devices/lab_pin.sym} 200 160 3 1 {name=l_vdd3 sig_type=std_logic lab=VDD}
N 200 340 200 360 {lab=VSS}
C {devices/lab_pin.sym} 200 360 1 1 {name=l_vss3 sig_type=std_logic lab=VSS}
N 280 240 360 240 {lab=D3}
C {devices/iopin.sym} 360 240 0 0 {name=p8 lab=D3}
N 280 280 320 280 {lab=D3N}
C {devices/lab_pin.sym} 320 280 0 1 {name=l_outn3 sig_type=std_logic lab=D3N}
C {clkcmp/clkcmp.sym} 200 510 0 0 {name=XC4}
N -320 60 -140 60 {lab=T4}
N -140 60 -140 470 {lab=T4}
N -140 470 120 470 {lab=T4}
N 80 550 120 550 {lab=CLK}
C {devices/lab_pin.sym} 80 550 0 0 {name=l_clk4 sig_type=std_logic lab=CLK}
N 200 430 200 410 {lab=VDD}
C {devices/lab_pin.sym} 200 410 3 1 {name=l_vdd4 sig_type=std_logic lab=VDD}
N 200 590 200 610 {lab=VSS}
C {devices/lab_pin.sym} 200 610 1 1 {name=l_vss4 sig_type=std_logic lab=VSS}
N 280 490 360 490 {lab=D4}
C {devices/iopin.sym} 360 490 0 0 {name=p9 lab=D4}
N 280 530 320 530 {lab=D4N}
C {devices/lab_pin.sym} 320 530 0 1 {name=l_outn4 sig_type=std_logic lab=D4N}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l_t1 sig_type=std_logic lab=T1}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l_t2 sig_type=std_logic lab=T2}
C {devices/lab_pin.sym} 120 220 0 1 {name=l_t3 sig_type=std_logic lab=T3}
C {devices/lab_pin.sym} 120 470 0 1 {name=l_t4 sig_type=std_logic lab=T4}
N -320 80 -100 80 {lab=R1}
N -100 80 -100 -260 {lab=R1}
N -100 -260 120 -260 {lab=R1}
C {devices/lab_pin.sym} -100 -260 0 1 {name=l_r1 sig_type=std_logic lab=R1}
N -320 100 -80 100 {lab=R2}
N -80 100 -80 -10 {lab=R2}
N -80 -10 120 -10 {lab=R2}
C {devices/lab_pin.sym} -80 -10 0 1 {name=l_r2 sig_type=std_logic lab=R2}
N -320 120 -60 120 {lab=R3}
N -60 120 -60 240 {lab=R3}
N -60 240 120 240 {lab=R3}
C {devices/lab_pin.sym} -60 240 0 1 {name=l_r3 sig_type=std_logic lab=R3}
N -320 140 -40 140 {lab=R4}
N -40 140 -40 490 {lab=R4}
N -40 490 120 490 {lab=R4}
C {devices/lab_pin.sym} -40 490 0 1 {name=l_r4 sig_type=std_logic lab=R4}
