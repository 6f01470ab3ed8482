* Control script of the ladder21 testbench (ladder21_tb.sch includes it; the same for every
* view, corner and case). One transient of n_settle + 2*n_win (+ t_off) periods at a fixed step
* (steps_per_period per period, also the largest step). Window 2 = the last n_win periods, where
* every figure is measured; window 1 = the n_win periods before it, for the settling check. Both
* windows start a quarter period after a phase-1 rising edge, away from the switching.
* Load power and load currents are the currents measured through each load's 0 V sense source
* (vsense_up, vsense_lo), not the intended values.
* The runner reads the figures between the COVAST_FIGURES sentinels, scans every other line
* for error messages, checks COVAST_SETTINGS and COVAST_END, and reads tran.raw; it recomputes
* every figure from the waveforms by the specification's definitions and compares.
.control
echo COVAST_SETTINGS num_threads=$num_threads ngbehavior=$ngbehavior
let t_w1a = t_per*(n_settle + t_off)
let t_w1b = t_per*(n_settle + n_win + t_off)
let t_w2a = t_w1b
let t_w2b = t_stop
tran $&t_step $&t_stop 0 $&t_step
let vup = v(vtop) - v(vmid)
let vlo = v(vmid) - v(vss)
let vstk = v(vtop) - v(vss)
let p_src_top = -v(vtop)*i(vtop)
let p_src_ph = -(v(p1u,vmid)*i(bp1u) + v(p2u,vmid)*i(bp2u) + v(p1l,vss)*i(bp1l) + v(p2l,vss)*i(bp2l))
let p_load = vup*i(vsense_up) + vlo*i(vsense_lo)
let i_src_top = -i(vtop)
let i_load_up = i(vsense_up)
let i_load_lo = i(vsense_lo)
meas tran v_upper_min MIN vup from=$&t_w2a to=$&t_w2b
meas tran v_upper_max MAX vup from=$&t_w2a to=$&t_w2b
meas tran v_lower_min MIN vlo from=$&t_w2a to=$&t_w2b
meas tran v_lower_max MAX vlo from=$&t_w2a to=$&t_w2b
meas tran v_upper_mean AVG vup from=$&t_w2a to=$&t_w2b
meas tran v_lower_mean AVG vlo from=$&t_w2a to=$&t_w2b
meas tran aux_v_stack_mean AVG vstk from=$&t_w2a to=$&t_w2b
meas tran aux_v_lower_mean_prev AVG vlo from=$&t_w1a to=$&t_w1b
meas tran aux_p_src_top AVG p_src_top from=$&t_w2a to=$&t_w2b
meas tran aux_p_src_ph AVG p_src_ph from=$&t_w2a to=$&t_w2b
meas tran aux_p_load AVG p_load from=$&t_w2a to=$&t_w2b
meas tran aux_i_src_top AVG i_src_top from=$&t_w2a to=$&t_w2b
meas tran aux_i_load_up AVG i_load_up from=$&t_w2a to=$&t_w2b
meas tran aux_i_load_lo AVG i_load_lo from=$&t_w2a to=$&t_w2b
let dev_mid = v_lower_mean - aux_v_stack_mean/2
let ripple_upper_hpp = (v_upper_max - v_upper_min)/2
let ripple_lower_hpp = (v_lower_max - v_lower_min)/2
let eff_ladder = aux_p_load/(aux_p_src_top + aux_p_src_ph)
set numdgt=15
echo COVAST_FIGURES_BEGIN
print v_upper_min v_upper_max v_lower_min v_lower_max v_upper_mean v_lower_mean
print dev_mid ripple_upper_hpp ripple_lower_hpp eff_ladder
print aux_v_stack_mean aux_v_lower_mean_prev aux_p_src_top aux_p_src_ph aux_p_load
print aux_i_src_top aux_i_load_up aux_i_load_lo
print t_w1a t_w1b t_w2a t_w2b
echo COVAST_FIGURES_END
* the source currents are named: 'alli' in ngspice 45 writes a vector called i(alli)
* when the plot holds a single current, so it is not relied on
set filetype=binary
write tran.raw allv i(vtop) i(vvss) i(bp1u) i(bp2u) i(bp1l) i(bp2l) i(vsense_up) i(vsense_lo)
echo COVAST_END
quit 0
.endc
