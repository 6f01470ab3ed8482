* Short transient bench for holding the reduced R+C network against the unreduced one
* (tests/test_pex.py). Written for the test, apart from the sign-off bench: the stack
* held at vtop_v, loads i_up and i_lo with c_load across each domain, phases at f_sw
* with dead time t_dead, each domain's phases referenced to that domain. Ideal sources
* and the B sources are bench elements; none of them is part of the cell.
* The including deck gives .param vtop_v i_up i_lo c_load f_sw t_dead and the DUT.
.param t_per = {1/f_sw}
.param t_half = {t_per/2}
Vtop vtop 0 DC {vtop_v}
Vvss vss 0 DC 0
Iup vtop vmid DC {i_up}
Ilo vmid vss DC {i_lo}
Cup vtop vmid {c_load}
Clo vmid vss {c_load}
Vph1 ph1 0 PULSE(1 0 {t_half - t_dead - 5e-11} 1e-10 1e-10 {t_half + t_dead - 1e-10} {t_per})
Vph2 ph2 0 PULSE(0 1 {t_half - 5e-11} 1e-10 1e-10 {t_half - t_dead - 1e-10} {t_per})
Bp1u p1u vmid V = v(ph1)*v(vtop,vmid)
Bp2u p2u vmid V = v(ph2)*v(vtop,vmid)
Bp1l p1l vss V = v(ph1)*v(vmid,vss)
Bp2l p2l vss V = v(ph2)*v(vmid,vss)
X1 vtop vmid vss p1u p2u p1l p2l DUT_CELL
.ic v(vmid)={vtop_v/2}
