v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {clkcmp_mc_tb: clocked comparator offset bench (Monte Carlo, bisection)} -750 -620 0 0 0.5 0.5 {}
T {Two decisions per transient (period t_per = t_rst + t_dec): the first at the preset difference vpre
(it sets the SR latch's state), the second at vd (ideal sources, V(INP) = vcm + vd/2, V(INN) = vcm - vd/2,
changed in the middle of the second reset phase); the runner (covast.benches.clkcmp) writes one copy of the DUT block (nodes inp inn
outp outn) per Monte Carlo draw of the deck, and the control script that alters each copy's vd by
bisection (a fixed step count), each copy with its own mismatch draw.} -750 -570 0 0 0.25 0.25 {}
C {clkcmp/clkcmp.sym} 0 0 0 0 {name=x1}
N -80 -40 -140 -40 {lab=inp}
C {devices/lab_pin.sym} -140 -40 0 0 {name=l1 sig_type=std_logic lab=inp}
N -80 -20 -140 -20 {lab=inn}
C {devices/lab_pin.sym} -140 -20 0 0 {name=l2 sig_type=std_logic lab=inn}
N -80 40 -140 40 {lab=clk}
C {devices/lab_pin.sym} -140 40 0 0 {name=l3 sig_type=std_logic lab=clk}
N 80 -20 140 -20 {lab=outp}
C {devices/lab_pin.sym} 140 -20 0 1 {name=l4 sig_type=std_logic lab=outp}
N 80 20 140 20 {lab=outn}
C {devices/lab_pin.sym} 140 20 0 1 {name=l5 sig_type=std_logic lab=outn}
N 0 -80 0 -120 {lab=vdd}
C {devices/lab_pin.sym} 0 -120 0 1 {name=l6 sig_type=std_logic lab=vdd}
N 0 80 0 120 {lab=vss}
C {devices/lab_pin.sym} 0 120 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -700 -300 0 0 {name=Vdd value="DC \{vdd_a\}" savecurrent=false}
N -700 -330 -700 -370 {lab=vdd}
C {devices/lab_pin.sym} -700 -370 0 1 {name=l8 sig_type=std_logic lab=vdd}
N -700 -270 -700 -230 {lab=}
C {devices/gnd.sym} -700 -230 0 0 {name=g9 lab=GND}
C {devices/vsource.sym} -550 -300 0 0 {name=Vvss value="DC 0" savecurrent=false}
N -550 -330 -550 -370 {lab=vss}
C {devices/lab_pin.sym} -550 -370 0 1 {name=l10 sig_type=std_logic lab=vss}
N -550 -270 -550 -230 {lab=}
C {devices/gnd.sym} -550 -230 0 0 {name=g11 lab=GND}
C {devices/vsource.sym} -400 -300 0 0 {name=Vclkn value="PULSE(0 1 \{t_rst\} \{t_edge\} \{t_edge\} \{t_dec - t_edge\} \{t_per\})" savecurrent=false}
N -400 -330 -400 -370 {lab=clkn}
C {devices/lab_pin.sym} -400 -370 0 1 {name=l12 sig_type=std_logic lab=clkn}
N -400 -270 -400 -230 {lab=}
C {devices/gnd.sym} -400 -230 0 0 {name=g13 lab=GND}
C {devices/bsource.sym} -250 -300 0 0 {name=Bclk VAR=V FUNC="v(clkn)*v(vdd,vss)" m=1}
N -250 -330 -250 -370 {lab=clk}
C {devices/lab_pin.sym} -250 -370 0 1 {name=l14 sig_type=std_logic lab=clk}
N -250 -270 -250 -230 {lab=vss}
C {devices/lab_pin.sym} -250 -230 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -700 200 0 0 {name=Vsp value="PULSE(\{vcm + vpre/2\} \{vcm + vd/2\} \{t_per + t_rst/2\} \{t_edge\} \{t_edge\} \{t_per\} \{2*t_per\})" savecurrent=false}
N -700 170 -700 130 {lab=inp}
C {devices/lab_pin.sym} -700 130 0 1 {name=l16 sig_type=std_logic lab=inp}
N -700 230 -700 270 {lab=}
C {devices/gnd.sym} -700 270 0 0 {name=g17 lab=GND}
C {devices/vsource.sym} -550 200 0 0 {name=Vsn value="PULSE(\{vcm - vpre/2\} \{vcm - vd/2\} \{t_per + t_rst/2\} \{t_edge\} \{t_edge\} \{t_per\} \{2*t_per\})" savecurrent=false}
N -550 170 -550 130 {lab=inn}
C {devices/lab_pin.sym} -550 130 0 1 {name=l18 sig_type=std_logic lab=inn}
N -550 230 -550 270 {lab=}
C {devices/gnd.sym} -550 270 0 0 {name=g19 lab=GND}
C {devices/capa.sym} 300 200 0 0 {name=Cop m=1 value=\{c_out\} footprint=none device=none}
N 300 170 300 130 {lab=outp}
C {devices/lab_pin.sym} 300 130 0 1 {name=l20 sig_type=std_logic lab=outp}
N 300 230 300 270 {lab=}
C {devices/gnd.sym} 300 270 0 0 {name=g21 lab=GND}
C {devices/capa.sym} 450 200 0 0 {name=Con m=1 value=\{c_out\} footprint=none device=none}
N 450 170 450 130 {lab=outn}
C {devices/lab_pin.sym} 450 130 0 1 {name=l22 sig_type=std_logic lab=outn}
N 450 230 450 270 {lab=}
C {devices/gnd.sym} 450 270 0 0 {name=g23 lab=GND}
