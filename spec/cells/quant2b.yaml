# The 2-bit quantizer's section of the specification (merged into `cells` by the loader).
quant2b:
  item: m1.quantizer
  ports:
    - {name: VIN, domain: input, role: "the storage capacitor's voltage (3.0 V down to 1.3 V), the divider's input"}
    - {name: EN, domain: lower, role: "divider enable (0 / VDD): high for the divider's pulse in each quantizer period"}
    - {name: CLK, domain: lower, role: "comparator clock (0 / VDD): low = reset, rising = decide; rises inside the EN pulse and falls with it"}
    - {name: VDD, domain: lower, role: "supply of the lower domain (the stack's middle node VMID, 1.1 to 1.3 V)"}
    - {name: VSS, domain: stack, role: "ground of the stack; the guard ring's net"}
    - {name: D1, domain: lower, role: "comparator 1 output: 1 when VIN is above threshold 1 (the lowest)"}
    - {name: D2, domain: lower, role: "comparator 2 output: 1 when VIN is above threshold 2"}
    - {name: D3, domain: lower, role: "comparator 3 output: 1 when VIN is above threshold 3"}
    - {name: D4, domain: lower, role: "comparator 4 output: 1 when VIN is above threshold 4 (the highest)"}
  bench:
    kind: script
    name: quant2b
    folder: benches/quant2b
    testbenches: [quant2b_tb.sch]
    module: covast.benches.quant2b
    dut_instance: x1
    results: "build/quant2b/{view}/results.json"
    cases:
      - {name: thresholds, corners: all, what: "each threshold by bisection on VIN (bracket: designed threshold +- 80 mV, 11 steps, so within 0.039 mV of the comparator's switching point), no mismatch, VDD 1.2 V"}
      - {name: mc, corners: monte_carlo, what: "a bisection on every Monte Carlo draw of mc_tt_27 (divider and comparators mismatched together; run after the bisection at tt_27, each bracket its threshold there +- 20 mV, 6 steps, each draw within 0.3125 mV of its switching point): mean, sigma and |mean| + 3 sigma of each threshold's error (found minus designed)"}
      - {name: ramp, corners: [tt_27], what: "each threshold by a rising VIN staircase of 0.25 mV per period over the bisection's threshold at tt_27 +- 1.5 mV (run after it), one decision per period (a method other than bisection)"}
      - {name: code, corners: all, what: "D1..D4 at VIN 3.0 V, 1.3 V and between each pair of thresholds, at VDD 1.1 V then 1.3 V: count of periods with a wrong thermometer code"}
    figures:
      - {name: thr1, unit: V, what: "threshold 1 found by bisection"}
      - {name: thr2, unit: V, what: "threshold 2 found by bisection"}
      - {name: thr3, unit: V, what: "threshold 3 found by bisection"}
      - {name: thr4, unit: V, what: "threshold 4 found by bisection"}
      - {name: err1, unit: V, what: "threshold 1 found minus designed (the divider sizing's realized threshold at VDD 1.2 V)"}
      - {name: err2, unit: V, what: "threshold 2 found minus designed"}
      - {name: err3, unit: V, what: "threshold 3 found minus designed"}
      - {name: err4, unit: V, what: "threshold 4 found minus designed"}
      - {name: thr_err_3sig_max, unit: V, what: "greatest over the four thresholds of |mean| + 3 sigma of the error over the Monte Carlo draws (row 5's figure)"}
      - {name: err_mean_1, unit: V, what: "mean error of threshold 1 over the draws"}
      - {name: err_mean_2, unit: V, what: "mean error of threshold 2 over the draws"}
      - {name: err_mean_3, unit: V, what: "mean error of threshold 3 over the draws"}
      - {name: err_mean_4, unit: V, what: "mean error of threshold 4 over the draws"}
      - {name: err_sigma_1, unit: V, what: "sample standard deviation (n-1) of threshold 1's error over the draws"}
      - {name: err_sigma_2, unit: V, what: "sample standard deviation of threshold 2's error"}
      - {name: err_sigma_3, unit: V, what: "sample standard deviation of threshold 3's error"}
      - {name: err_sigma_4, unit: V, what: "sample standard deviation of threshold 4's error"}
      - {name: err_3sig_1, unit: V, what: "|mean| + 3 sigma of threshold 1's error"}
      - {name: err_3sig_2, unit: V, what: "|mean| + 3 sigma of threshold 2's error"}
      - {name: err_3sig_3, unit: V, what: "|mean| + 3 sigma of threshold 3's error"}
      - {name: err_3sig_4, unit: V, what: "|mean| + 3 sigma of threshold 4's error"}
      - {name: thr1_ramp, unit: V, what: "threshold 1 found by the ramp"}
      - {name: thr2_ramp, unit: V, what: "threshold 2 found by the ramp"}
      - {name: thr3_ramp, unit: V, what: "threshold 3 found by the ramp"}
      - {name: thr4_ramp, unit: V, what: "threshold 4 found by the ramp"}
      - {name: code_errors, unit: code, what: "periods whose D1..D4 differ from the expected thermometer code"}
    run_table:
      - {figure: thr1, heading: "thr1 (V)", scale: 1, format: ".5f"}
      - {figure: thr2, heading: "thr2 (V)", scale: 1, format: ".5f"}
      - {figure: thr3, heading: "thr3 (V)", scale: 1, format: ".5f"}
      - {figure: thr4, heading: "thr4 (V)", scale: 1, format: ".5f"}
      - {figure: thr_err_3sig_max, heading: "thr err |mean|+3sigma (mV)", scale: 1e3, format: ".2f"}
      - {figure: code_errors, heading: "code errors", scale: 1, format: ".0f"}
  budgets:
    code_errors: {value: 0.5, unit: code, derived: true, what: "wrong thermometer codes allowed: fewer than one, so none (a count is whole)"}
  conditions:
    vdd: {value: 1.2, unit: V, held_by: bench, note: "VDD of the thresholds, mc and ramp cases (the lower domain's nominal); the code case runs at 1.1 V then 1.3 V"}
    t_q: {from: cells/qdiv/sizing.json, key: t_q_s, unit: s, note: "quantizer period: EN rises (t_q - t_en)/2 after each period start, where VIN changes"}
    t_en: {from: cells/qdiv/sizing.json, key: t_en_s, unit: s}
    t_clk: {from: cells/qdiv/sizing.json, key: t_clk_s, unit: s, note: "CLK rises t_clk after EN and falls with it"}
    designed_thresholds: {from: cells/qdiv/sizing.json, key: predicted.thresholds_realized_v, unit: V, note: "each threshold's error is found minus this (the divider sizing's realized threshold at VDD 1.2 V)"}
    bisection_bracket: {value: 0.080, unit: V, held_by: bench, note: "designed threshold +- 80 mV, 11 steps: the found value lies within 0.039 mV of the comparator's switching point"}
    mc_bisection_bracket: {value: 0.020, unit: V, held_by: bench, note: "Monte Carlo: the threshold found at tt_27 without mismatch (the systematic error, measured over +- 80 mV) +- 20 mV, about 4.9 of the largest threshold sigma (a draw outside fails the run), 6 steps: each draw within 0.3125 mV of its switching point"}
    ramp_step: {value: 0.00025, unit: V, held_by: bench, note: "rising staircase over the bisection's threshold +- 1.5 mV, one decision per period"}
  corners: ci_short
  monte_carlo: mc_tt_27
  views: [sch, pex]
  checks:
    - {name: row5_threshold_error, kind: max, figure: thr_err_3sig_max, limit_from: {row: 5}, full_row: true, gates: true,
       cases: [mc], note: "Row 5: |mean| + 3 sigma of each threshold's error (found by bisection minus the divider sizing's realized threshold) over the Monte Carlo draws of mc_tt_27, divider and comparators mismatched together, the worst of the four thresholds."}
    - {name: thr1_share, kind: abs_max, figure: err1, limit_from: {budget: quantizer_threshold}, gates: false, cases: [thresholds],
       note: "Threshold 1's error without mismatch at each corner, beside the quantizer's share of the window budget (a derived design budget, equal to row 5's limit): reported, gates nothing."}
    - {name: thr2_share, kind: abs_max, figure: err2, limit_from: {budget: quantizer_threshold}, gates: false, cases: [thresholds], note: "As thr1_share, threshold 2."}
    - {name: thr3_share, kind: abs_max, figure: err3, limit_from: {budget: quantizer_threshold}, gates: false, cases: [thresholds], note: "As thr1_share, threshold 3."}
    - {name: thr4_share, kind: abs_max, figure: err4, limit_from: {budget: quantizer_threshold}, gates: false, cases: [thresholds], note: "As thr1_share, threshold 4."}
    - {name: code, kind: max, figure: code_errors, limit_from: {cell_budget: code_errors}, gates: true, cases: [code],
       note: "Every judged period's D1..D4 is the expected thermometer code, at VDD 1.1 and 1.3 V."}
  gates:
    - {id: drc, report: signoff/drc.json, what: "Magic full deck error count == 0, KLayout sky130A_mr deck (feol, beol, offgrid) error count == 0 and the project's front-end rules error count == 0", details_zero: [magic_full_count, klayout_mr_count, project_fe_count]}
    - {id: lvs, report: signoff/lvs.json, what: "netgen: circuits match uniquely, no property, port or pin errors; the project's own port-order check equal to ports above", details_true: [netgen_match, port_order_match, device_counts_match]}
    - {id: pex, report: signoff/pex.json, what: "the extraction passed with an R+C view and the extracted netlist simulated by the same bench at the CI corners (pex/results.json, every record status ok)"}
    - {id: ring, report: signoff/ring.json, what: "guard-ring presence check: a closed, contacted p-tap ring on VSS around every device of the quantizer"}
    - {id: devices_sch, report: signoff/devices_sch.json, what: "device check of the schematic netlist: only kit devices, no ideal element, no device over its rating in any bench run (the kit documents ratings for the 1.8 V and g5v0d10v5 MOS classes only: its res_xhigh_po resistors and MIM capacitors have none documented and are listed, not checked)", details_true: [kit_devices_only, stress_ok]}
    - {id: devices_pex, report: signoff/devices_pex.json, what: "device check of the extracted netlist: only kit devices (plus the extraction's parasitic R and C), no device over its rating in any bench run (the kit documents ratings for the 1.8 V and g5v0d10v5 MOS classes only: its res_xhigh_po resistors and MIM capacitors have none documented and are listed, not checked)", details_true: [kit_devices_only, stress_ok]}
  independent:
    module: covast.sizing.quant2b_model
    note: "The blocks' hand analyses (covast/sizing/quant2b_model.py): each threshold from the divider sizing's realized threshold and its predicted corner shift, with the comparator's mean offset scaled by thr/VREF; each threshold's Monte Carlo sigma from the divider's ratio sigma (tap and reference, Pelgrom) and the comparator's offset sigma times thr/VREF; the ramp's thresholds against the bench's own bisection at the same corner; no wrong code. Shares no code with the bench."
    tolerances:
      thr1: {abs: 2.0e-3, rel: 0.0, why: "2 mV: the hand analysis leaves out the comparators' dynamic offset (kickback of each comparator into its tap Ti and its reference node Ri, and through the string into the other taps) and the resistors' voltage coefficients. A factor of 2 on a threshold (1.7 to 2.5 V) is off by volts; an edge or direction swapped in the bench (D read before the decision, or the bisection's step taken the wrong way) leaves the bracket and fails the run itself."}
      thr2: {abs: 2.0e-3, rel: 0.0, why: "As thr1."}
      thr3: {abs: 2.0e-3, rel: 0.0, why: "As thr1."}
      thr4: {abs: 2.0e-3, rel: 0.0, why: "As thr1."}
      err1: {abs: 2.0e-3, rel: 0.0, why: "The same difference as thr1 (err = thr - designed, the designed value shared). A sign swapped or a factor of 2 is caught where |err1| is over 1 or 2 mV."}
      err2: {abs: 2.0e-3, rel: 0.0, why: "As err1."}
      err3: {abs: 2.0e-3, rel: 0.0, why: "As err1."}
      err4: {abs: 2.0e-3, rel: 0.0, why: "As err1."}
      thr1_ramp: {abs: 0.25e-3, rel: 0.0, why: "The ramp's resolution (half a 0.25 mV step) plus the bisection's (0.039 mV) plus 0.09 mV: the two methods must meet the same switching point. Comparator hysteresis larger than that (the ramp arrives from below, the bisection from both sides) fails it."}
      thr2_ramp: {abs: 0.25e-3, rel: 0.0, why: "As thr1_ramp."}
      thr3_ramp: {abs: 0.25e-3, rel: 0.0, why: "As thr1_ramp."}
      thr4_ramp: {abs: 0.25e-3, rel: 0.0, why: "As thr1_ramp."}
      err_sigma_1: {abs: 0.0, rel: 0.40, why: "The Pelgrom estimate of both blocks. 32 draws estimate a sigma within +-13 % (one sigma of the estimate), so 40 % is about 3 of those; a factor of 2 (+100 %) or a half (-50 %) is outside it."}
      err_sigma_2: {abs: 0.0, rel: 0.40, why: "As err_sigma_1."}
      err_sigma_3: {abs: 0.0, rel: 0.40, why: "As err_sigma_1."}
      err_sigma_4: {abs: 0.0, rel: 0.40, why: "As err_sigma_1."}
      err_mean_1: {abs: 2.5e-3, rel: 0.0, why: "The nominal corner's systematic error (about zero in the hand analysis) plus the mean's sampling spread: 3 sigma / sqrt(32) is 1.3 to 2.0 mV for sigmas of 2.5 to 3.8 mV; 2.5 mV holds that and the hand analysis's 2 mV is not added (both are upper bounds). A mean that is a sign-swapped or doubled systematic error is caught beyond 2.5 mV."}
      err_mean_2: {abs: 2.5e-3, rel: 0.0, why: "As err_mean_1."}
      err_mean_3: {abs: 2.5e-3, rel: 0.0, why: "As err_mean_1."}
      err_mean_4: {abs: 2.5e-3, rel: 0.0, why: "As err_mean_1."}
      err_3sig_1: {abs: 0.5e-3, rel: 0.40, why: "|mean| + 3 sigma: the sigma's tolerance (40 %) plus 0.5 mV for the mean. Predicted 7.5 to 11.5 mV: doubled it is off by 7.5 mV or more and halved by 3.75 mV or more, over the 3.5 to 5.1 mV allowed (tests/test_quant2b.py holds both)."}
      err_3sig_2: {abs: 0.5e-3, rel: 0.40, why: "As err_3sig_1."}
      err_3sig_3: {abs: 0.5e-3, rel: 0.40, why: "As err_3sig_1."}
      err_3sig_4: {abs: 0.5e-3, rel: 0.40, why: "As err_3sig_1."}
      thr_err_3sig_max: {abs: 0.5e-3, rel: 0.40, why: "As err_3sig_1. The least of the four reported for the greatest (the four differ by a factor of about 1.5) lies inside this sampling tolerance at 32 draws; that swap is caught by each err_3sig_i compared on its own and by the statistics' test on unequal thresholds in both orders (tests/test_quant2b.py)."}
      code_errors: {abs: 0.5, rel: 0.0, why: "A count: none predicted; one wrong code fails."}
  faults:
    - {id: quant2b_guard_ring_dropped, what: "the layout script's guard ring around the whole quantizer dropped (the blocks keep their own rings)", must_fail: ring, covers: fault.guard_ring_dropped, status: built}
    - {id: quant2b_switch_half_width_layout, what: "the divider's input switch drawn at half its finger width in the quantizer's layout", must_fail: lvs, status: built}
    - {id: quant2b_w_past_tolerance, what: "the divider's input switch W just past netgen's tolerance (10.105 um fingers for 10 um)", must_fail: lvs, status: built}
    - {id: quant2b_ports_swapped, what: "the pins D1 and D2 written in the other order", must_fail: lvs, status: built}
    - {id: quant2b_net_shorted, what: "a met2 bridge between the T1 and T2 columns", must_fail: lvs, status: built}
    - {id: quant2b_net_opened, what: "the divider's T1 not brought down to its column", must_fail: lvs, status: built}
    - {id: quant2b_spacing_cut, what: "the channel's column pitch cut so a via pad stands 0.135 um from the next column (m2.2)", must_fail: drc, status: built}
    - {id: qdiv_resistor_cut_10pct, what: "the divider's lowest tap-string unit 10 % shorter (patch prepared with the divider); the patch now cuts the lowest device of the tap string (the divider's design note, attempt 2: +35.7 mV at threshold 4 on the divider's own bench, past row 5's 25 mV); not run on the quantizer: its gate is the specification's through make sim (about 6 minutes with the CI Monte Carlo)", must_fail: spec, covers: fault.divider_cut_10pct, status: not_built}
    - {id: quant2b_cmp_inputs_swapped, what: "comparator 1's inputs swapped in the quantizer's schematic (its sense)", must_fail: spec, status: not_built, note: "patch written (tests/faults/quant2b_cmp_inputs_swapped.patch); not in the fault list: its gate is the specification gate through make sim, which runs the 32-draw Monte Carlo too (the CI form took 5 min 46 s on 2 cores at 82006da, design note of the quantizer), and the quantizer is not signed off in CI (its extracted view is over the extraction resistor limit), so the fault has no CI run to join yet"}
