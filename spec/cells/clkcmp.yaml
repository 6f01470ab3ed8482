# The clocked comparator of the quantizer (issue 6): its specification section, merged by the
# loader into `cells`. Budgets here are derived design budgets, not limits of the specification.
clkcmp:
  item: m1.clocked_comparator
  ports:
    - {name: INP, domain: lower, role: "positive input (in the quantizer a divider tap Ti), 0.8 V common mode"}
    - {name: INN, domain: lower, role: "negative input (in the quantizer the reference VREF)"}
    - {name: CLK, domain: lower, role: "clock, lower-domain logic level: low = reset, rising edge = decide"}
    - {name: OUTP, domain: lower, role: "1 iff V(INP) > V(INN) at the last rising CLK edge; held through the reset phase"}
    - {name: OUTN, domain: lower, role: "the complement of OUTP"}
    - {name: VDD, domain: stack, role: "supply: the stack's middle node VMID (the lower domain, 1.1-1.3 V)"}
    - {name: VSS, domain: stack, role: "ground: the bottom of the stack, substrate"}
  budgets:
    offset_3sig: {value: 4e-3, unit: V, derived: true, what: "input-referred offset |mean| + 3 sigma over the Monte Carlo draws of mc_tt_27 at 0.8 V common mode: the comparator's share of row 5 (times T/VREF, up to about 3.6 at the highest threshold, about 14 mV at the input voltage)"}
    decision_time: {value: 20e-9, unit: s, derived: true, what: "decision time (CLK 50 % to the toggling output's 50 %) at 1 mV overdrive, VDD 1.1 V, 0.8 V common mode, every corner: the quantizer clock's decision window"}
    function_level: {value: 0.9, unit: "1", derived: true, what: "least margin of OUTP and OUTN from the rail their decision gives, as a fraction of VDD (V/VDD for a 1, 1 - V/VDD for a 0), at the end of every decision and every reset phase"}
    function_errors: {value: 0, unit: "1", derived: true, what: "samples of OUTP or OUTN on the wrong side of VDD/2"}
  bench:
    kind: script
    name: clkcmp
    folder: benches/clkcmp
    testbenches: [clkcmp_tb.sch, clkcmp_mc_tb.sch]
    module: covast.benches.clkcmp
    dut_instance: x1
    results: "build/clkcmp/{view}/results.json"
    cases:
      - {name: offset_mc, corners: monte_carlo, what: "offset of each draw by bisection on the input difference (bisect_steps steps over +-bisect_range), after a decision that left OUTP low and after one that left it high (offset: their mean; hysteresis: half their difference); copies_per_deck draws per deck, deck i seeded seed_base + i by setseed before the netlist is sourced; VDD vdd, common mode vcm"}
      - {name: decision, corners: all, what: "decision time from CLK 50 % to the toggling output's 50 % at overdrives od_small, od_mid, od_large, both signs (OUTP rising, OUTN rising; the larger), VDD vdd_decision"}
      - {name: energy, corners: all, what: "energy from the VDD source per decision (two decisions of opposite sign, od_mid, divided by 2), VDD vdd; the clock's gate charge is the clock source's"}
      - {name: kickback, corners: all, what: "peak |V(input node) - V(its source)| of both inputs, each behind r_kick, over two decisions (od_mid, VDD vdd); includes the input's own step of od_mid"}
      - {name: function, corners: all, what: "alternating signs (od_mid): OUTP/OUTN on the right rail at the end of every decision and every reset phase, VDD vdd_function_low for four periods, then vdd_function_high"}
    figures:
      - {name: offset_3sig, unit: V, what: "|mean| + 3 sigma of the draws' offsets"}
      - {name: offset_mean, unit: V, what: "mean of the draws' offsets"}
      - {name: offset_sigma, unit: V, what: "standard deviation (n - 1) of the draws' offsets"}
      - {name: offset_hyst, unit: V, what: "mean over the draws of half the difference of the thresholds after OUTP low and after OUTP high"}
      - {name: n_draws, unit: "1", what: "Monte Carlo draws"}
      - {name: decision_time_1mv, unit: s, what: "decision time at 1 mV overdrive, the larger of the two signs"}
      - {name: decision_time_10mv, unit: s, what: "decision time at 10 mV overdrive"}
      - {name: decision_time_100mv, unit: s, what: "decision time at 100 mV overdrive"}
      - {name: energy_per_decision, unit: J, what: "energy from VDD per decision"}
      - {name: kickback_peak, unit: V, what: "peak disturbance of an input node behind r_kick"}
      - {name: function_level, unit: "1", what: "least output margin from the right rail, fraction of VDD"}
      - {name: function_errors, unit: "1", what: "output samples on the wrong side of VDD/2"}
    run_table:
      - {figure: offset_3sig, heading: "offset |mean|+3sigma (mV)", scale: 1e3, format: ".3f"}
      - {figure: offset_sigma, heading: "offset sigma (mV)", scale: 1e3, format: ".3f"}
      - {figure: offset_mean, heading: "offset mean (mV)", scale: 1e3, format: "+.3f"}
      - {figure: offset_hyst, heading: "hysteresis (uV)", scale: 1e6, format: "+.1f"}
      - {figure: decision_time_1mv, heading: "t_dec 1 mV (ns)", scale: 1e9, format: ".2f"}
      - {figure: decision_time_10mv, heading: "t_dec 10 mV (ns)", scale: 1e9, format: ".2f"}
      - {figure: decision_time_100mv, heading: "t_dec 100 mV (ns)", scale: 1e9, format: ".2f"}
      - {figure: energy_per_decision, heading: "energy (fJ)", scale: 1e15, format: ".1f"}
      - {figure: kickback_peak, heading: "kickback (mV)", scale: 1e3, format: ".1f"}
      - {figure: function_level, heading: "function level", scale: 1, format: ".3f"}
  conditions:
    vdd: {value: 1.2, unit: V, held_by: bench}
    vdd_decision: {value: 1.1, unit: V, held_by: bench, note: "the lowest lower-domain voltage: the slowest decisions"}
    vdd_function_low: {value: 1.1, unit: V, held_by: bench}
    vdd_function_high: {value: 1.3, unit: V, held_by: bench}
    vcm: {value: 0.8, unit: V, held_by: bench, note: "input common mode: the reference is 2/3 of VDD"}
    r_kick: {value: 100e3, unit: ohm, held_by: bench, note: "source impedance of each input in the kickback case, the order of the divider's tap impedance"}
    c_out: {value: 5e-15, unit: F, held_by: bench, note: "load on each output (the quantizer's logic input)"}
    t_reset: {value: 20e-9, unit: s, held_by: bench}
    t_decide: {value: 30e-9, unit: s, held_by: bench}
    t_edge: {value: 100e-12, unit: s, held_by: bench}
    t_step: {value: 20e-12, unit: s, held_by: bench, note: "largest internal step of every transient"}
    od_small: {value: 1e-3, unit: V, held_by: bench}
    od_mid: {value: 10e-3, unit: V, held_by: bench}
    od_large: {value: 100e-3, unit: V, held_by: bench}
    bisect_range: {value: 20e-3, unit: V, held_by: bench}
    bisect_steps: {value: 12, unit: "1", held_by: bench, note: "resolution 2 x 20 mV / 2^12 = 9.8 uV"}
    copies_per_deck: {value: 8, unit: "1", held_by: bench}
    mc_t_reset: {value: 5e-9, unit: s, held_by: bench, note: "reset phase of the Monte Carlo decks (tt_27 only)"}
    mc_t_decide: {value: 10e-9, unit: s, held_by: bench, note: "decision phase of the Monte Carlo decks: a decision 10 uV from the threshold ends within about 6 ns at tt_27"}
    mc_t_step: {value: 50e-12, unit: s, held_by: bench, note: "largest internal step of the Monte Carlo decks"}
    timeout: {value: 900, unit: s, held_by: bench, note: "hang guard of one ngspice run; reaching it is a failure"}
  corners: ci
  monte_carlo: mc_tt_27
  views: [sch, pex]
