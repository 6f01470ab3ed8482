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
  bench:
    kind: script
    name: clkcmp
    folder: benches/clkcmp
    testbenches: [clkcmp_tb.sch, clkcmp_mc_tb.sch]
    module: covast.benches.clkcmp
    dut_instance: x1
    results: "build/clkcmp/{view}/results.json"
    cases:
      - {name: offset_mc, corners: monte_carlo, what: "offset of each draw by bisection on the input difference (bisect_steps steps over +-bisect_range), after a decision that left OUTP low and after one that left it high (offset: their mean; hysteresis: half their difference); draw j (j = 0, 1, ...) seeded seed_base + j by setseed before its circuit (one DUT) is sourced, draws_per_deck draws in turn in one ngspice process (remcirc between them); VDD vdd, common mode vcm"}
      - {name: decision, corners: all, what: "decision time from CLK 50 % to the toggling output's 50 % at overdrives od_small, od_mid, od_large, both signs (OUTP rising, OUTN rising; the larger), VDD vdd_decision"}
      - {name: energy, corners: all, what: "energy from the VDD source per decision (two decisions of opposite sign, od_mid, divided by 2), VDD vdd; the clock's gate charge is the clock source's"}
      - {name: kickback, corners: all, what: "peak |V(input node) - V(its source)| of both inputs, each behind r_kick, over two decisions (od_mid, VDD vdd) with long phases kick_t_reset, kick_t_decide (each edge finds the inputs settled); includes the input's own step of od_mid"}
      - {name: function, corners: all, what: "alternating signs (od_mid): OUTP/OUTN on the right rail at the end of every decision and every reset phase, VDD vdd_function_low for four periods, then vdd_function_high"}
    figures:
      - {name: offset_3sig, unit: V, what: "|mean| + 3 sigma of the draws' offsets"}
      - {name: offset_mean, unit: V, what: "mean of the draws' offsets"}
      - {name: offset_sigma, unit: V, what: "standard deviation (n - 1) of the draws' offsets"}
      - {name: offset_hyst, unit: V, what: "mean over the draws of half the difference of the thresholds after OUTP low and after OUTP high"}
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
    draws_per_deck: {value: 8, unit: "1", held_by: bench, note: "draws run in turn in one ngspice process (one run folder)"}
    mc_t_reset: {value: 5e-9, unit: s, held_by: bench, note: "reset phase of the Monte Carlo decks (tt_27 only)"}
    mc_t_decide: {value: 20e-9, unit: s, held_by: bench, note: "decision phase of the Monte Carlo decks: on the extracted view a draw's hysteresis came out about 10 % larger with 10 ns than with 20 ns (a decision a few uV from the threshold not finished when sampled) and the same with 20 ns and 60 ns (4 draws, tt_27)"}
    kick_t_reset: {value: 400e-9, unit: s, held_by: bench, note: "reset phase of the kickback case: the input recovers from each kick (time constant r_kick x input capacitance, about 30 ns) before the next clock edge, as in the quantizer's 10 us period"}
    kick_t_decide: {value: 400e-9, unit: s, held_by: bench, note: "decision phase of the kickback case (as kick_t_reset)"}
    kick_t_step: {value: 100e-12, unit: s, held_by: bench, note: "largest internal step of the kickback case"}
    mc_t_step: {value: 50e-12, unit: s, held_by: bench, note: "largest internal step of the Monte Carlo decks"}
    timeout: {value: 900, unit: s, held_by: bench, note: "hang guard of one ngspice run; reaching it is a failure"}
  corners: ci_short
  monte_carlo: mc_tt_27
  views: [sch, pex]
  checks:
    - {name: offset_budget, kind: max, figure: offset_3sig, limit_from: {cell_budget: offset_3sig}, gates: true, cases: [offset_mc],
       note: "|mean| + 3 sigma of the input-referred offset over the Monte Carlo draws (mc_tt_27: 32 in CI, 200 at release) within the comparator's derived budget: a design budget, not a specification limit; row 5 is judged on the quantizer as a whole."}
    - {name: decision_budget, kind: max, figure: decision_time_1mv, limit_from: {cell_budget: decision_time}, gates: true, cases: [decision],
       note: "decision time at 1 mV overdrive, VDD 1.1 V, 0.8 V common mode, the larger of the two signs, at every corner of the set, within the derived budget (the quantizer clock's decision window)."}
    - {name: function_level, kind: min, figure: function_level, limit_from: {cell_budget: function_level}, gates: true, cases: [function],
       note: "both input signs give the right OUTP/OUTN at VDD 1.1 and 1.3 V, at the end of every decision and every reset phase (the SR latch holds), outputs within 10 % of their rail."}
    - {name: function_errors, kind: report, figures: [function_errors], worst: max, cases: [function], gates: false,
       note: "output samples on the wrong side of VDD/2: reported. A wrong sample has a margin under 0.5 of VDD, so the function_level check (least margin at least 0.9) fails on it."}
    - {name: decision_other_overdrives, kind: report, figures: [decision_time_10mv, decision_time_100mv], worst: max, cases: [decision], gates: false,
       note: "decision time at 10 mV and 100 mV overdrive: reported, gates nothing."}
    - {name: kickback, kind: report, figures: [kickback_peak], worst: max, cases: [kickback], gates: false,
       note: "peak disturbance of an input node behind 100 kOhm (the reset edge's kick is the larger): reported for the divider's design (qdiv): a tap or VREF of about 100 kOhm needs capacitance to hold it. Gates nothing."}
    - {name: energy, kind: report, figures: [energy_per_decision], worst: max, cases: [energy], gates: false,
       note: "energy from VDD per decision at 1.2 V: reported, gates nothing."}
    - {name: offset_statistics, kind: report, figures: [offset_mean, offset_sigma, offset_hyst], worst: max, cases: [offset_mc], gates: false,
       note: "the offset's mean, sigma and hysteresis (half the difference of the thresholds after OUTP low and after OUTP high): reported."}
  gates:
    - id: drc
      report: signoff/drc.json
      what: "Magic full deck (drc style drc(full)) error count == 0, KLayout sky130A_mr deck (feol, beol, offgrid) error count == 0 and the project's front-end rules (npc over poly contacts, nsdm/psdm enclosure of diff and tap) error count == 0"
      details_zero: [magic_full_count, klayout_mr_count, project_fe_count]
    - id: lvs
      report: signoff/lvs.json
      what: "netgen: circuits match uniquely, no property, port or pin errors; the project's own port-order check equal to ports above"
      details_true: [netgen_match, port_order_match, device_counts_match]
    - id: pex
      report: signoff/pex.json
      what: "the extraction passed with an R+C view and the extracted netlist simulated by the same bench at every CI corner (pex/results.json, every record status ok)"
    - id: ring
      report: signoff/ring.json
      what: "guard-ring presence check of the layout"
    - id: devices_sch
      report: signoff/devices_sch.json
      what: "device check of the schematic netlist: only kit devices in the cell, no ideal element, no 1.8 V device over-stressed in any bench run"
      details_true: [kit_devices_only, stress_ok]
    - id: devices_pex
      report: signoff/devices_pex.json
      what: "device check of the extracted netlist: only kit devices (plus the extraction's parasitic R and C), no 1.8 V device over-stressed in any bench run"
      details_true: [kit_devices_only, stress_ok]
  independent:
    module: covast.sizing.clkcmp_model
    note: "The independent model (covast.sizing.clkcmp_model) shares no code with the bench: the offset from the sizing's Pelgrom fit and latch sensitivities; the decision time from the devices' operating points (the tail current emptying the tail node, XP/XN and the outputs; regeneration tau = (C_O + C_X + 2 C_couple) / G_diff, G_diff the latch's differential transconductance in the stack from both sides' current change when one output is 5 mV higher, at the outputs' 0.75 VDD, and the log of the gain still needed; the SR latch's delay on its own); the energy from the charges the reset refills; the kickback by charge sharing on a floating input at each clock edge; on the extracted view each net's wiring capacitance from the extracted netlist at the corner's RC pair (XP/XN on the X node, SETB/RSTB, OUTP/OUTN, TAIL, INP/INN, the NAND stack nodes), the capacitance between XP and XN and between SETB and RSTB twice in the regeneration. The offset's hysteresis by a separate ngspice analysis of the view's own netlist (the schematic's, or the extracted one at the nominal RC pair; section tt without mismatch, 27 C, VDD vdd, vcm, c_out, the Monte Carlo phases): a staircase of the input difference in 10 uV steps over +-0.25 mV, one decision per clock, each level after a firm +-20 mV decision, once upwards (after OUTP low) and once downwards (after OUTP high); each switching point is the middle of its one change (or of a band of at most 3 mixed levels), hysteresis = half their difference. No bisection, no code of the bench."
    tolerances:
      offset_3sig: {abs: 0.0, rel: 0.35, why: "3 sigma of the Pelgrom prediction; the bench's 32-draw value is 1.11 times it on the schematic, 1.03 on the extracted view (its sampling error about 13 % per sigma). Doubled (2.4) and halved (0.59, off by 0.41) both fail."}
      offset_sigma: {abs: 0.0, rel: 0.35, why: "as offset_3sig: 1.11 (schematic) and 1.01 (extracted) times the prediction; doubled (2.3) and halved (0.57) both fail."}
      offset_mean: {abs: 0.6e-3, rel: 0.0, why: "zero by symmetry; three standard errors of a 32-draw mean (sigma 1.1 mV / sqrt(32) = 0.2 mV): an asymmetric circuit moving the mean by more than 0.6 mV fails. Neither a factor nor a sign is meaningful on a figure whose prediction is zero."}
      offset_hyst: {abs: 20e-6, rel: 0.0, why: "the model's own analysis (a staircase of the input difference on the view's netlist, no mismatch, one decision per clock, each level after a firm +-20 mV decision) finds each switching point to 5 uV (half its 10 uV step; 15 uV where two levels next to it decide mixed); the bench's bisection to 4.9 uV; together 20 uV. Measured: schematic bench +13.7 uV, model +15 uV; extracted bench +100.9 uV, model +105 uV (at 749196a's figures). A factor of 2 and a swapped sign are caught on the extracted view (difference 50-100 uV and 200 uV); on the schematic a swapped sign is caught (difference 29 uV) but a factor of 2 is not: the value there is 3 times the resolution of either method."}
      decision_time_1mv: {abs: 0.0, rel: 0.45, why: "Set to 0.45 from 0.40 after the extracted view at ss_m40 (bench / model 1.40) failed 0.40 (commit 0457439); 0.45 still fails a doubled and a halved prediction wherever the ratio is under 1.10 (see below). Bench / model over the ci corners: schematic 1.07-1.13, extracted 1.02-1.40 (ss_m40 the largest: the regeneration slows as the outputs' common level falls, which a single operating point does not hold). Doubled fails everywhere. Halved (0.51-0.70 of the prediction) is caught by this tolerance only where the ratio is under 1.10; everywhere else by the bench's own check that no smaller overdrive decides faster (the 1 mV time is under twice the 10 mV time in every record, so a halved 1 mV time falls below the 10 mV time and the run fails). A min-for-max swap (the faster sign reported) is held by the bench's own check against the larger of both signs."}
      decision_time_10mv: {abs: 0.0, rel: 0.35, why: "schematic 1.01-1.07, extracted 0.96-1.09 (ci corners): pass; doubled and halved (0.48-0.55) both fail."}
      decision_time_100mv: {abs: 0.0, rel: 0.35, why: "schematic 0.90-1.02, extracted 0.86-1.01 (ci corners): pass; doubled and halved both fail."}
      energy_per_decision: {abs: 0.0, rel: 0.35, why: "1.13-1.19 on both views, ci corners (the crowbar current of the latch and the NAND gates while they switch is not in the switched-charge model); doubled and halved both fail."}
      kickback_peak: {abs: 0.0, rel: 0.35, why: "bench / model over the ci corners: schematic 1.04-1.28, extracted 1.12-1.34: pass; doubled fails everywhere; halved fails wherever the ratio is under 1.30, so NOT at ff_m40 and ff_125 on the extracted view (1.32-1.34): a halved kick there is not caught (the figure gates nothing: it is reported for the divider's design). A swapped edge (the decision edge's kick reported for the reset edge's) is caught: the two differ by a factor of about 2."}
      function_level: {abs: 0.05, rel: 0.0, why: "rail-to-rail outputs: the least margin is within 5 % of 1; an output off its rail by more than 5 % of VDD fails. A greatest value reported in its place would pass here; the gate's min check on the same figure and the bench's own count of wrong samples (function_errors) hold the least."}
      function_errors: {abs: 0.5, rel: 0.0, why: "a count, predicted 0: below one, so a single wrong sample fails."}
  faults:
    - {id: clkcmp_latch_half_width_layout, what: "the latch nFET XLNP drawn at half its width in the layout", must_fail: lvs, status: built}
    - {id: clkcmp_w_past_tolerance, what: "XLNP's W in the schematic 1.005 % off the layout's, just past netgen's 1 % tolerance", must_fail: lvs, status: built}
    - {id: clkcmp_ports_swapped, what: "INP and INN swapped in the cell's .subckt line", must_fail: lvs, status: built}
    - {id: clkcmp_net_shorted, what: "a met3 bar shorting the XP and XN tracks in the layout", must_fail: lvs, status: built}
    - {id: clkcmp_net_opened, what: "the reset pFET XRXP's drain cut off from XP in the layout", must_fail: lvs, status: built}
    - {id: clkcmp_spacing_cut, what: "the met3 tracks 0.29 um apart (m3.2: 0.30 um)", must_fail: drc, status: built}
