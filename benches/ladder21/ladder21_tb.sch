v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {ladder21 testbench: the 2:1 ladder cell driven from an ideal 2.4 V stack source, two load current sinks each behind a 0 V sense source, each domain's decoupling, and the four phase inputs. Per-run values (.param vtop_v i_up i_lo c_load f_sw t_dead t_edge n_settle n_win steps_per_period t_off) and .temp come from covast.sim.run.} -720 -420 0 0 0.35 0.35 {}
T {stack source} -780 -90 0 0 0.3 0.3 {}
T {upper load} -380 -110 0 0 0.3 0.3 {}
T {lower load} -380 60 0 0 0.3 0.3 {}
T {unit phases (non-overlapping)} 260 -330 0 0 0.3 0.3 {}
T {phase inputs, each referenced to its own domain} 260 -110 0 0 0.3 0.3 {}
T {DUT: the view's netlist is included by the runner} -60 -60 0 0 0.3 0.3 {}
C {devices/lab_pin.sym} -700 -160 0 0 {name=l20 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} -100 -60 0 1 {name=l21 sig_type=std_logic lab=vtop}
C {devices/lab_pin.sym} -250 20 0 1 {name=l22 sig_type=std_logic lab=vmid}
C {devices/lab_pin.sym} -700 170 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -400 -55 0 1 {name=l24 sig_type=std_logic lab=nload_up}
C {ladder21/ladder21.sym} 0 0 0 0 {name=x1}
C {devices/vsource.sym} -700 -130 0 0 {name=Vtop value="DC \{vtop_v\}" savecurrent=false}
C {devices/gnd.sym} -700 -60 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -700 200 0 0 {name=Vvss value="DC 0" savecurrent=false}
C {devices/gnd.sym} -700 260 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -400 -100 0 0 {name=Vsense_up value="DC 0" savecurrent=false}
C {devices/isource.sym} -400 -10 0 0 {name=Iup value="DC \{i_up\}"}
C {devices/capa.sym} -550 -70 0 0 {name=Cup m=1 value=\{c_load\} footprint=none device=none}
C {devices/vsource.sym} -400 80 0 0 {name=Vsense_lo value="DC 0" savecurrent=false}
C {devices/isource.sym} -400 140 0 0 {name=Ilo value="DC \{i_lo\}"}
C {devices/lab_pin.sym} -400 110 0 1 {name=l3 sig_type=std_logic lab=nload_lo}
C {devices/capa.sym} -550 95 0 0 {name=Clo m=1 value=\{c_load\} footprint=none device=none}
C {devices/vsource.sym} 300 -240 0 0 {name=Vph1 value="PULSE(1 0 \{t_half - t_dead - t_edge/2\} \{t_edge\} \{t_edge\} \{t_half + t_dead - t_edge\} \{t_per\})" savecurrent=false}
C {devices/vsource.sym} 600 -240 0 0 {name=Vph2 value="PULSE(0 1 \{t_half - t_edge/2\} \{t_edge\} \{t_edge\} \{t_half - t_dead - t_edge\} \{t_per\})" savecurrent=false}
C {devices/gnd.sym} 300 -190 0 0 {name=l4 lab=GND}
C {devices/gnd.sym} 600 -190 0 0 {name=l5 lab=GND}
C {devices/lab_pin.sym} 300 -270 0 1 {name=l6 sig_type=std_logic lab=ph1}
C {devices/lab_pin.sym} 600 -270 0 1 {name=l7 sig_type=std_logic lab=ph2}
C {devices/bsource.sym} 300 -20 0 0 {name=Bp1u VAR=V FUNC="v(ph1)*v(vtop,vmid)" m=1}
C {devices/lab_pin.sym} 300 -50 0 1 {name=l8 sig_type=std_logic lab=p1u}
C {devices/lab_pin.sym} 300 10 0 1 {name=l9 sig_type=std_logic lab=vmid}
C {devices/bsource.sym} 450 -20 0 0 {name=Bp2u VAR=V FUNC="v(ph2)*v(vtop,vmid)" m=1}
C {devices/lab_pin.sym} 450 -50 0 1 {name=l10 sig_type=std_logic lab=p2u}
C {devices/lab_pin.sym} 450 10 0 1 {name=l11 sig_type=std_logic lab=vmid}
C {devices/bsource.sym} 600 -20 0 0 {name=Bp1l VAR=V FUNC="v(ph1)*v(vmid,vss)" m=1}
C {devices/lab_pin.sym} 600 -50 0 1 {name=l12 sig_type=std_logic lab=p1l}
C {devices/lab_pin.sym} 600 10 0 1 {name=l13 sig_type=std_logic lab=vss}
C {devices/bsource.sym} 750 -20 0 0 {name=Bp2l VAR=V FUNC="v(ph2)*v(vmid,vss)" m=1}
C {devices/lab_pin.sym} 750 -50 0 1 {name=l14 sig_type=std_logic lab=p2l}
C {devices/lab_pin.sym} 750 10 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 120 0 0 1 {name=l16 sig_type=std_logic lab=p1u}
C {devices/lab_pin.sym} 120 20 0 1 {name=l17 sig_type=std_logic lab=p2u}
C {devices/lab_pin.sym} 120 40 0 1 {name=l18 sig_type=std_logic lab=p1l}
C {devices/lab_pin.sym} 120 60 0 1 {name=l19 sig_type=std_logic lab=p2l}
C {devices/code_shown.sym} 260 160 0 0 {name=BENCH only_toplevel=true value="* the period and its half, from the switching frequency
.param t_per = \{1/f_sw\}
.param t_half = \{t_per/2\}
* start with the middle node at half the stack (the operating point holds it there)
.ic v(vmid)=\{vtop_v/2\}
* values the control script reads
.csparam t_per = \{t_per\}
.csparam n_settle = \{n_settle\}
.csparam n_win = \{n_win\}
.csparam t_off = \{t_off\}
.csparam t_step = \{t_per/steps_per_period\}
.csparam t_stop = \{t_per*(n_settle + 2*n_win + t_off)\}
* the ngspice control (the same for every view, corner and case)
.include ladder21_control.spice"}
N -700 -100 -700 -60 {lab=GND}
N -700 230 -700 260 {lab=GND}
N -700 -160 -550 -160 {lab=vtop}
N -550 -160 -400 -160 {lab=vtop}
N -400 -160 -100 -160 {lab=vtop}
N -100 -160 -100 0 {lab=vtop}
N -100 0 -80 0 {lab=vtop}
N -550 20 -400 20 {lab=vmid}
N -400 20 -80 20 {lab=vmid}
N -700 170 -550 170 {lab=vss}
N -550 170 -400 170 {lab=vss}
N -400 170 -120 170 {lab=vss}
N -120 170 -120 40 {lab=vss}
N -120 40 -80 40 {lab=vss}
N -400 -160 -400 -130 {lab=vtop}
N -400 -70 -400 -40 {lab=nload_up}
N -550 -160 -550 -100 {lab=vtop}
N -550 -40 -550 20 {lab=vmid}
N -400 20 -400 50 {lab=vmid}
N -550 20 -550 65 {lab=vmid}
N -550 125 -550 170 {lab=vss}
N 300 -210 300 -190 {lab=GND}
N 600 -210 600 -190 {lab=GND}
N 80 0 120 0 {lab=p1u}
N 80 20 120 20 {lab=p2u}
N 80 40 120 40 {lab=p1l}
N 80 60 120 60 {lab=p2l}
