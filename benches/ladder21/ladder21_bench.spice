* Bench body of the 2:1 ladder cell (ladder21), the same for every view.
* The per-run deck includes, in order: the corner's models, the DUT netlist (any
* netlist holding .subckt ladder21 VTOP VMID VSS P1U P2U P1L P2L), a .param line
* (vtop_v i_up i_lo c_load f_sw t_dead t_edge n_settle n_win steps_per_period t_off),
* .temp, this file and the control script.
* Ideal sources here are bench elements; none of them is part of the cell.

.param t_per = {1/f_sw}
.param t_half = {t_per/2}

* top of the stack held by an ideal source; VSS through a 0 V source
Vtop vtop 0 DC {vtop_v}
Vvss vss 0 DC 0

* loads: upper domain VTOP->VMID, lower domain VMID->VSS
Iup vtop vmid DC {i_up}
Ilo vmid vss DC {i_lo}
* each load domain's own decoupling (the specification file's bench condition)
Cup vtop vmid {c_load}
Clo vmid vss {c_load}

* unit phase waveforms (0..1), non-overlapping; phase 1 high at t=0.
* 50 % points: phase 1 high over [0, t_half - t_dead], phase 2 over [t_half, t_per - t_dead]
Vph1 ph1 0 PULSE(1 0 {t_half - t_dead - t_edge/2} {t_edge} {t_edge} {t_half + t_dead - t_edge} {t_per})
Vph2 ph2 0 PULSE(0 1 {t_half - t_edge/2} {t_edge} {t_edge} {t_half - t_dead - t_edge} {t_per})

* phase inputs referenced to their own domain; the high level follows the domain
Bp1u p1u vmid V = v(ph1)*v(vtop,vmid)
Bp2u p2u vmid V = v(ph2)*v(vtop,vmid)
Bp1l p1l vss V = v(ph1)*v(vmid,vss)
Bp2l p2l vss V = v(ph2)*v(vmid,vss)

X1 vtop vmid vss p1u p2u p1l p2l ladder21

* start with the middle node at half the stack (the operating point holds it there)
.ic v(vmid)={vtop_v/2}

* values the control script reads
.csparam t_per = {t_per}
.csparam n_settle = {n_settle}
.csparam n_win = {n_win}
.csparam t_off = {t_off}
.csparam t_step = {t_per/steps_per_period}
.csparam t_stop = {t_per*(n_settle + 2*n_win + t_off)}
.csparam i_up = {i_up}
.csparam i_lo = {i_lo}
