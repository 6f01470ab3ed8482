# The quantizer's duty-cycled divider (cell qdiv): its section of the specification. Design note
# docs/qdiv.md; sizing covast/sizing/qdiv.py; bench covast/benches/qdiv.py (benches/qdiv/).
qdiv:
  item: m1.quantizer_divider
  ports:
    - {name: VIN, domain: input, role: "storage capacitor, 3.0 V down to 1.3 V: the divided input, through the thick-oxide switch"}
    - {name: EN, domain: lower, role: "enable, active high (lower-domain logic, 0 / VDD): the divider draws current only while EN is high"}
    - {name: VDD, domain: lower, role: "lower domain supply (the stack's VMID): the reference string's top"}
    - {name: VSS, domain: stack, role: "ground, substrate, guard ring"}
    - {name: T1, domain: lower, role: "tap 1 (the lowest threshold, largest fraction of VIN), to comparator 1's INP"}
    - {name: T2, domain: lower, role: "tap 2, to comparator 2's INP"}
    - {name: T3, domain: lower, role: "tap 3, to comparator 3's INP"}
    - {name: T4, domain: lower, role: "tap 4 (the highest threshold), to comparator 4's INP"}
    - {name: R1, domain: lower, role: "comparator 1's own reference node (rho x VDD, from the reference string's tap VREF through one device, with T1's capacitance), to comparator 1's INN"}
    - {name: R2, domain: lower, role: "comparator 2's reference node, to comparator 2's INN"}
    - {name: R3, domain: lower, role: "comparator 3's reference node, to comparator 3's INN"}
    - {name: R4, domain: lower, role: "comparator 4's reference node, to comparator 4's INN"}
  budgets:
    ratio_err:
      value: 0.0045
      unit: "1"
      derived: true
      what: "divider ratio error |mean| + 3 sigma of each threshold, tap and reference together, relative (about 13 mV at 2.9 V): the divider's share of row 5, judged with the comparators in the quantizer's Monte Carlo bench; the sizing holds its Pelgrom estimate under it with a 15 % margin"
    settle_err:
      value: 0.1e-3
      unit: V
      derived: true
      what: "every tap T1..T4 and reference node R1..R4 within 0.1 mV of its final value when the comparators decide (t_clk after EN rises), worst corner"
    tap_max:
      value: 1.8
      unit: V
      derived: true
      what: "no tap or reference node above 1.8 V to VSS at VIN 3.0 V, VDD 1.3 V: the comparators' thin-oxide inputs (the 1.8 V rating of the kit's device list)"
  bench:
    kind: script
    name: qdiv
    folder: benches/qdiv
    testbenches: [qdiv_tb.sch]
    module: covast.benches.qdiv
    dut_instance: x1
    results: "build/qdiv/{view}/results.json"
    cases:
      - {name: settle, corners: all, what: "VIN 1.3 V then 3.0 V, one EN pulse each, VDD 1.2 V: each tap and reference node at t_clk against its final value (EN held high), and the time each takes to come within 0.1 mV"}
      - {name: current, corners: all, what: "VIN 3.0 V (two periods) then 2.4 V, EN pulsing: the average VIN current over a whole clock period at each level, the VIN current with EN low (leakage) and the average VDD current"}
      - {name: ratios, corners: all, what: "one EN pulse at each realized threshold of the sizing: each tap's fraction of VIN at the pulse's end, each reference node's fraction of VDD, the thresholds V(Ri) / ratio_i and their errors against the state map's thresholds"}
      - {name: stress, corners: all, what: "VIN 3.0 V, VDD 1.3 V, EN pulsing: the largest tap or reference node voltage (and every node's waveform for the device check)"}
    figures:
      - {name: settle_err_max, unit: V, what: "largest |value at t_clk - final value| of T1..T4 and R1..R4, over both VIN levels"}
      - {name: t_settle_max, unit: s, what: "longest time from EN rising until T1..T4 and R1..R4 stay within 0.1 mV of their final values, over both VIN levels"}
      - {name: i_vin_avg_3v0, unit: A, what: "average VIN current over one clock period at VIN 3.0 V"}
      - {name: i_vin_avg_2v4, unit: A, what: "average VIN current over one clock period at VIN 2.4 V"}
      - {name: i_vin_leak_3v0, unit: A, what: "VIN current with EN low at VIN 3.0 V (operating point)"}
      - {name: i_vdd_avg, unit: A, what: "average VDD current over one clock period (the reference string)"}
      - {name: ratio1, unit: "1", what: "V(T1) / V(VIN) at the pulse at threshold 1"}
      - {name: ratio2, unit: "1", what: "V(T2) / V(VIN) at the pulse at threshold 2"}
      - {name: ratio3, unit: "1", what: "V(T3) / V(VIN) at the pulse at threshold 3"}
      - {name: ratio4, unit: "1", what: "V(T4) / V(VIN) at the pulse at threshold 4"}
      - {name: ref_frac1, unit: "1", what: "V(R1) / V(VDD) at the pulse at threshold 1"}
      - {name: ref_frac2, unit: "1", what: "V(R2) / V(VDD) at the pulse at threshold 2"}
      - {name: ref_frac3, unit: "1", what: "V(R3) / V(VDD) at the pulse at threshold 3"}
      - {name: ref_frac4, unit: "1", what: "V(R4) / V(VDD) at the pulse at threshold 4"}
      - {name: thr1, unit: V, what: "threshold 1 realized: V(R1) / ratio1"}
      - {name: thr2, unit: V, what: "threshold 2 realized: V(R2) / ratio2"}
      - {name: thr3, unit: V, what: "threshold 3 realized: V(R3) / ratio3"}
      - {name: thr4, unit: V, what: "threshold 4 realized: V(R4) / ratio4"}
      - {name: thr_err1, unit: V, what: "thr1 minus the state map's threshold 1 (four_threshold_map, T1)"}
      - {name: thr_err2, unit: V, what: "thr2 minus the state map's threshold 2 (four_threshold_map, T2)"}
      - {name: thr_err3, unit: V, what: "thr3 minus the state map's threshold 3 (four_threshold_map, T3)"}
      - {name: thr_err4, unit: V, what: "thr4 minus the state map's threshold 4 (four_threshold_map, T4)"}
      - {name: tap_max, unit: V, what: "largest voltage of T1..T4 and R1..R4 over the stress run"}
    run_table:
      - {figure: settle_err_max, heading: "settle err (uV)", scale: 1e6, format: ".2f"}
      - {figure: t_settle_max, heading: "t_settle (us)", scale: 1e6, format: ".3f"}
      - {figure: i_vin_avg_3v0, heading: "I_VIN 3.0 V (uA)", scale: 1e6, format: ".3f"}
      - {figure: i_vin_avg_2v4, heading: "I_VIN 2.4 V (uA)", scale: 1e6, format: ".3f"}
      - {figure: i_vin_leak_3v0, heading: "I_VIN EN low (nA)", scale: 1e9, format: ".3f"}
      - {figure: i_vdd_avg, heading: "I_VDD (uA)", scale: 1e6, format: ".3f"}
      - {figure: thr1, heading: "thr1 (V)", scale: 1, format: ".4f"}
      - {figure: thr2, heading: "thr2 (V)", scale: 1, format: ".4f"}
      - {figure: thr3, heading: "thr3 (V)", scale: 1, format: ".4f"}
      - {figure: thr4, heading: "thr4 (V)", scale: 1, format: ".4f"}
      - {figure: thr_err1, heading: "thr err1 (mV)", scale: 1e3, format: ".2f"}
      - {figure: thr_err2, heading: "thr err2 (mV)", scale: 1e3, format: ".2f"}
      - {figure: thr_err3, heading: "thr err3 (mV)", scale: 1e3, format: ".2f"}
      - {figure: thr_err4, heading: "thr err4 (mV)", scale: 1e3, format: ".2f"}
      - {figure: tap_max, heading: "tap max (V)", scale: 1, format: ".4f"}
  conditions:
    vdd: {value: 1.2, unit: V, held_by: bench, note: "the lower domain's nominal level"}
    vdd_stress: {value: 1.3, unit: V, held_by: bench, note: "the lower domain's highest level (row 1's window), for the stress case"}
    vin_settle_lo: {value: 1.3, unit: V, held_by: bench, note: "the storage capacitor's lowest level"}
    vin_settle_hi: {value: 3.0, unit: V, held_by: bench, note: "the storage capacitor's highest level"}
    vin_current_hi: {value: 3.0, unit: V, held_by: bench, note: "the storage capacitor's highest level"}
    vin_current_mid: {value: 2.4, unit: V, held_by: bench, note: "row 2's VIN"}
    vin_stress: {value: 3.0, unit: V, held_by: bench}
    c_tap: {value: 0.32e-12, unit: F, held_by: bench, note: "each tap's and each reference node's load: one comparator input (the comparator's sizing: C_in about Cox W L of its input device, 316 fF)"}
    t_q: {from: cells/qdiv/sizing.json, key: t_q_s, unit: s, note: "the quantizer's clock period"}
    t_en: {from: cells/qdiv/sizing.json, key: t_en_s, unit: s, note: "EN high from each period's start"}
    t_clk: {from: cells/qdiv/sizing.json, key: t_clk_s, unit: s, note: "the comparators decide t_clk after EN rises"}
  corners: ci_short
  views: [sch, pex]
  checks:
    - name: settle_budget
      kind: max
      figure: settle_err_max
      limit_from: {cell_budget: settle_err}
      gates: true
      cases: [settle]
      note: "The taps and reference nodes at t_clk within 0.1 mV of their final values at every corner of the set, VIN 1.3 and 3.0 V: a derived design budget, not a limit of the specification."
    - name: tap_stress
      kind: max
      figure: tap_max
      limit_from: {cell_budget: tap_max}
      gates: true
      cases: [stress]
      note: "The largest tap or reference node voltage at VIN 3.0 V, VDD 1.3 V under 1.8 V (the comparators' thin-oxide inputs): a derived bound; the device check holds every 1.8 V device of the cell itself."
    - name: vin_current
      kind: report
      figures: [i_vin_avg_3v0, i_vin_avg_2v4]
      worst: max
      cases: [current]
      partial_for_row: 4
      gates: false
      note: "The divider's average current from VIN at its duty cycle: a part of row 4's controller current (the row asks for the whole controller over the discharge); it gates nothing."
    - name: vin_leakage
      kind: report
      figures: [i_vin_leak_3v0]
      worst: max
      cases: [current]
      gates: false
      note: "VIN current with EN low (the divider off); reported."
    - name: thresholds
      kind: report
      figures: [thr1, thr2, thr3, thr4]
      worst: max
      cases: [ratios]
      gates: false
      note: "The realized thresholds at every corner of the set (no mismatch); their error over the Monte Carlo draws is row 5's, judged on the quantizer."
    - name: thr1_placement
      kind: abs_max
      figure: thr_err1
      limit_from: {budget: quantizer_threshold}
      gates: true
      cases: [ratios]
      note: "The divider's nominal threshold 1 (no mismatch, the comparators as capacitors) minus the state map's threshold 1, at every corner of the set, within the window budget's quantizer share (25 mV, equal to row 5's limit): the threshold must sit inside the share its placement reserved. A derived budget judged on the divider alone; row 5 itself (mean + 3 sigma with the comparators) is judged on the quantizer."
    - name: thr2_placement
      kind: abs_max
      figure: thr_err2
      limit_from: {budget: quantizer_threshold}
      gates: true
      cases: [ratios]
      note: "As thr1_placement, threshold 2."
    - name: thr3_placement
      kind: abs_max
      figure: thr_err3
      limit_from: {budget: quantizer_threshold}
      gates: true
      cases: [ratios]
      note: "As thr1_placement, threshold 3."
    - name: thr4_placement
      kind: abs_max
      figure: thr_err4
      limit_from: {budget: quantizer_threshold}
      gates: true
      cases: [ratios]
      note: "As thr1_placement, threshold 4."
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
      what: "the extraction passed with an R+C view and the extracted netlist simulated by the same bench at every corner and case (pex/results.json, every record status ok)"
    - id: ring
      report: signoff/ring.json
      what: "guard-ring presence check of the layout"
    - id: devices_sch
      report: signoff/devices_sch.json
      what: "device check of the schematic netlist: only kit devices in the cell, no ideal element, every device within its class's rating in every bench run (the kit documents ratings for the 1.8 V and g5v0d10v5 MOS classes only: its res_xhigh_po resistors and MIM capacitors have none documented and are listed, not checked)"
      details_true: [kit_devices_only, stress_ok]
    - id: devices_pex
      report: signoff/devices_pex.json
      what: "device check of the extracted netlist: only kit devices (plus the extraction's parasitic R and C), every device within its class's rating in every bench run (the kit documents ratings for the 1.8 V and g5v0d10v5 MOS classes only: its res_xhigh_po resistors and MIM capacitors have none documented and are listed, not checked)"
      details_true: [kit_devices_only, stress_ok]
  independent:
    module: covast.sizing.qdiv_model
    note: "The hand analysis of covast/sizing/qdiv_model.py, sharing no code with the bench or the sizing: the resistor network solved by nodal analysis (each segment's device, the pull-up strip, each switch and a MIM unit measured by a one-device ngspice run at the corner), settling by backward Euler of the loaded chains (device capacitance halved to the nodes, the bench's comparator loads and the MIM units on the taps, the reference nodes R1..R4 behind their devices, and VREF) from the off state, the currents from the DC paths over the duty cycle plus the charge the string's capacitances lose while EN is low; on the extracted view the wiring capacitance read from the extracted netlist."
    tolerances:
      ratio1: {abs: 0.0, rel: 0.002, why: "Tap fraction: 0.2 %. The model's network has each device's resistance at 1 V across with its ends near the substrate's potential; the kit's body has a voltage and a substrate coefficient (the sizing applies them, the model does not), seen as 0.02-0.03 % on the ratios (up to 27 % of this tolerance on the schematic, 24 % extracted, make signoff at attempt 2). A factor of 2, or a tap read as another tap (the nearest two differ by 11 %), is far outside."}
      ratio2: {abs: 0.0, rel: 0.002, why: "As ratio1."}
      ratio3: {abs: 0.0, rel: 0.002, why: "As ratio1."}
      ratio4: {abs: 0.0, rel: 0.002, why: "As ratio1."}
      ref_frac1: {abs: 0.0, rel: 0.002, why: "V(R1) / VDD: as ratio1 (the reference switch's conductance is in the model; R1 carries no DC current, so it sits at VREF). At the pulse at threshold i the tap Ti equals Ri by design, so reading Ti for Ri would not be caught here (the thresholds' ratios are); Ri read as VDD (45 % above), as another tap (T2 is 11 % below R1 at threshold 1) or a factor of 2 is caught."}
      ref_frac2: {abs: 0.0, rel: 0.002, why: "As ref_frac1."}
      ref_frac3: {abs: 0.0, rel: 0.002, why: "As ref_frac1."}
      ref_frac4: {abs: 0.0, rel: 0.002, why: "As ref_frac1."}
      thr1: {abs: 0.0, rel: 0.002, why: "V(R1) / ratio1: 0.2 % (3.4 mV at 1.7 V); the two errors of ratio1 and rho partly cancel. A factor of 2 or a swapped pair of thresholds (T3/T4 are 3.8 % apart) is caught."}
      thr2: {abs: 0.0, rel: 0.002, why: "As thr1."}
      thr3: {abs: 0.0, rel: 0.002, why: "As thr1."}
      thr4: {abs: 0.0, rel: 0.002, why: "As thr1."}
      thr_err1: {abs: 3.4e-3, rel: 0.0, why: "thr1 minus the state map's threshold 1: thr1's own tolerance as an absolute one (0.2 % of 1.698 V, 3.4 mV; the map's threshold is an exact target, not a model). The values the bench sees at the committed design are under 0.6 mV (make signoff at 0f4125d, ci_short, both views: -0.44 .. +0.58 mV over the four thresholds; the model within 21 % of this tolerance), below this resolution: neither a factor of 2 nor a swapped sign is caught there (the check's 25 mV limit is what gates). Above the resolution both are: a factor of 2 is caught where |thr_err1| > 3.4 mV, a swapped sign where |thr_err1| > 1.7 mV (e.g. the statement's resistor cut, +8.5 mV at threshold 1)."}
      thr_err2: {abs: 3.8e-3, rel: 0.0, why: "As thr_err1 with thr2's 0.2 % (1.904 V, 3.8 mV): a factor of 2 caught above 3.8 mV, a swapped sign above 1.9 mV; at the committed design (under 0.6 mV) below the resolution."}
      thr_err3: {abs: 4.2e-3, rel: 0.0, why: "As thr_err1 with thr3's 0.2 % (2.110 V, 4.2 mV): a factor of 2 caught above 4.2 mV, a swapped sign above 2.1 mV; at the committed design (under 0.6 mV) below the resolution."}
      thr_err4: {abs: 5.9e-3, rel: 0.0, why: "As thr_err1 with thr4's 0.2 % (2.934 V, 5.9 mV): a factor of 2 caught above 5.9 mV, a swapped sign above 2.9 mV (the resistor cut's +35.7 mV: both caught); at the committed design (under 0.6 mV) below the resolution."}
      tap_max: {abs: 0.0, rel: 0.02, why: "The largest tap at VIN 3.0 V: the model's T1 final value (VIN ratio1), or VDD (the reference nodes with EN low): 2 %. Seen at ci_short (attempt 3): the schematic within 0.6 mV, the extracted view within 2.1 mV (attempt 1's layout was 15-17 mV higher: the reference string's rise to VDD when EN falls coupled into the taps' columns; the model leaves such coupling out). A factor of 2 is far outside, and the least tap (T4, 33 % lower) reported as the largest is caught."}
      t_settle_max: {abs: 0.05e-6, rel: 0.2, why: "Time to 0.1 mV from the off state: the model's backward-Euler chain (2 ns steps) against the waveform: 0.05 us plus 20 %. Seen at ci_short (attempt 2): 15 % of the tolerance on the schematic, 30 % extracted (the model 0.2-0.4 us shorter: the extracted wiring it adds is a mean per node). A factor of 2 on the time constant doubles it (about 6 us more): caught; so is a settling read from the wrong edge."}
      settle_err_max: {abs: 5e-6, rel: 0.4, why: "The tail left at t_clk: the model's chain is within nanovolts at t_clk; the bench sees 2-3.4 uV, its own integration floor (reltol 1e-5), not the circuit (11 % of the tolerance on the schematic, 45 % extracted). 5 uV plus 40 % catches a tap left unsettled by a factor of 2 on the time constant (tens of mV at t_clk) but not a factor of 2 on the floor: t_settle_max carries the settling's factor-of-2 check."}
      i_vin_avg_3v0: {abs: 0.0, rel: 0.08, why: "The string's and the pull-up's DC currents over t_en / t_q, plus the charge the string, the taps' loads and MIM lose while EN is low and the switch's gate charge: 8 %. Seen at ci_short (attempt 2): 3 % of the tolerance on the schematic, 15 % extracted. A factor of 2, or the pull-up's current (about a third of the total) left out or counted twice, is caught."}
      i_vin_avg_2v4: {abs: 0.0, rel: 0.08, why: "As i_vin_avg_3v0; the bench's 2.4 V period follows a 3.0 V one, so its taps start higher than the model's steady state and it draws less: 42 % of the tolerance on the schematic, 35 % extracted (attempt 2)."}
      i_vdd_avg: {abs: 0.0, rel: 0.05, why: "VDD / (R_reference + R_switch) over t_en / t_q: 5 %; a factor of 2 is caught."}
      i_vin_leak_3v0: {abs: 20e-9, rel: 0.0, why: "The model bounds the EN-low current by zero (the switch off, the pull-up at VIN); the bench sees 6 pA to 2 nA (subthreshold and junction leakage). 20 nA catches the switch left partly on (about 5 uA at full on) but not a factor of 2 on the leakage itself, which the model does not predict."}
  faults:
    - id: qdiv_switch_half_width_layout
      what: "the input switch drawn at half its width in the layout"
      must_fail: lvs
      status: built
    - id: qdiv_w_past_tolerance
      what: "the input switch's W just past netgen's tolerance in the schematic sizing"
      must_fail: lvs
      status: built
    - id: qdiv_l_past_tolerance
      what: "one string unit's L just past netgen's tolerance in the layout"
      must_fail: lvs
      status: built
    - id: qdiv_ports_swapped
      what: "two ports swapped in the cell's .subckt line"
      must_fail: lvs
      status: built
    - id: qdiv_net_shorted
      what: "two taps shorted in the layout"
      must_fail: lvs
      status: built
    - id: qdiv_net_opened
      what: "the tap string opened in the layout"
      must_fail: lvs
      status: built
    - id: qdiv_spacing_cut
      what: "two resistor rows' urpm closer than urpm.2"
      must_fail: drc
      status: built
    - id: qdiv_divider_cut_10pct
      what: "the statement's fault: the tap string's lowest device (RS0) 10 % shorter in the schematic and the layout (patch qdiv_resistor_cut_10pct); every threshold rises, T4 by +35.7 mV (ratios case, schematic, tt_27), past the quantizer share's 25 mV: thr4_placement fails"
      must_fail: spec
      covers: fault.divider_cut_10pct
      status: built
