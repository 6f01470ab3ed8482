v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {quant2b testbench: the 2-bit quantizer (DUT x1) with its lower-domain supply VDD (held by the bench), the divider enable EN and the comparator clock CLK (the duty cycle of the divider's sizing, amplitude VDD), and the VIN stimulus xstim (bench only: a successive-approximation loop for the bisection cases, a staircase for the ramp case, fixed steps for the code case; its subcircuit is written per case by covast.benches.quant2b). Per-run values (.param vdd_a vdd_b t_vdd t_q t_en t_clk t_lead t_edge) and .temp come from the bench module.} -760 -420 0 0 0.3 0.3 {}
T {lower-domain supply (VDD = vdd_a, then vdd_b from t_vdd)} -780 -140 0 0 0.25 0.25 {}
T {divider enable: high for t_en from t_lead in each period t_q} -780 -320 0 0 0.25 0.25 {}
T {comparator clock: rises t_clk after EN, falls with EN} -380 -320 0 0 0.25 0.25 {}
T {DUT: the view's netlist is included by the bench module} -90 -60 0 0 0.25 0.25 {}
C {quant2b/quant2b.sym} 0 0 0 0 {name=x1}
C {quant2b_stim.sym} 400 0 0 0 {name=xstim}
C {devices/vsource.sym} -700 -60 0 0 {name=Vdd value="PWL(0 \{vdd_a\} \{t_vdd\} \{vdd_a\} \{t_vdd + t_edge\} \{vdd_b\})" savecurrent=false}
C {devices/vsource.sym} -560 -60 0 0 {name=Vvss value="DC 0" savecurrent=false}
C {devices/gnd.sym} -700 0 0 0 {name=l1 lab=GND}
C {devices/gnd.sym} -560 0 0 0 {name=l2 lab=GND}
C {devices/lab_pin.sym} -700 -110 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -560 -110 0 1 {name=l4 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -700 -240 0 0 {name=Venu value="PULSE(0 1 \{t_lead\} \{t_edge\} \{t_edge\} \{t_en - t_edge\} \{t_q\})" savecurrent=false}
C {devices/gnd.sym} -700 -180 0 0 {name=l5 lab=GND}
C {devices/bsource.sym} -560 -240 0 0 {name=Ben VAR=V FUNC="v(enu)*v(vdd,vss)" m=1}
C {devices/lab_pin.sym} -700 -290 0 0 {name=l6 sig_type=std_logic lab=enu}
C {devices/lab_pin.sym} -560 -290 0 1 {name=l7 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -560 -190 0 1 {name=l8 sig_type=std_logic lab=vss}
C {devices/vsource.sym} -300 -240 0 0 {name=Vclku value="PULSE(0 1 \{t_lead + t_clk\} \{t_edge\} \{t_edge\} \{t_en - t_clk - t_edge\} \{t_q\})" savecurrent=false}
C {devices/gnd.sym} -300 -180 0 0 {name=l9 lab=GND}
C {devices/bsource.sym} -160 -240 0 0 {name=Bclk VAR=V FUNC="v(clku)*v(vdd,vss)" m=1}
C {devices/lab_pin.sym} -300 -290 0 0 {name=l10 sig_type=std_logic lab=clku}
C {devices/lab_pin.sym} -160 -290 0 1 {name=l11 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -160 -190 0 1 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -160 40 0 0 {name=l13 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -160 60 0 0 {name=l14 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -160 120 0 0 {name=l15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 160 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -160 0 0 0 {name=l17 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 560 0 0 1 {name=l18 sig_type=std_logic lab=vin}
C {devices/lab_pin.sym} 560 80 0 1 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 560 120 0 1 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 200 0 0 1 {name=l21 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} 200 40 0 1 {name=l22 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 200 80 0 1 {name=l23 sig_type=std_logic lab=d3}
C {devices/lab_pin.sym} 200 120 0 1 {name=l24 sig_type=std_logic lab=d4}
C {devices/code_shown.sym} -760 240 0 0 {name=BENCH only_toplevel=true value="* the run's parameters, model include, DUT netlist, stimulus subcircuit and control
* are written by covast.benches.quant2b around this netlist (the same for every view)"}
N -700 -30 -700 0 {lab=GND}
N -560 -30 -560 0 {lab=GND}
N -700 -110 -700 -90 {lab=vdd}
N -560 -110 -560 -90 {lab=vss}
N -700 -210 -700 -180 {lab=GND}
N -700 -290 -700 -270 {lab=enu}
N -560 -290 -560 -270 {lab=en}
N -560 -210 -560 -190 {lab=vss}
N -300 -210 -300 -180 {lab=GND}
N -300 -290 -300 -270 {lab=clku}
N -160 -290 -160 -270 {lab=clk}
N -160 -210 -160 -190 {lab=vss}
N -160 0 -80 0 {lab=vin}
N -160 40 -80 40 {lab=en}
N -160 60 -80 60 {lab=clk}
N -160 120 -80 120 {lab=vdd}
N -160 160 -80 160 {lab=vss}
N 80 0 320 0 {lab=d1}
N 80 40 320 40 {lab=d2}
N 80 80 320 80 {lab=d3}
N 80 120 320 120 {lab=d4}
N 480 0 560 0 {lab=vin}
N 480 80 560 80 {lab=vdd}
N 480 120 560 120 {lab=vss}
