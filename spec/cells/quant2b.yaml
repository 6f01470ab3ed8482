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
      - {name: thresholds, corners: all, what: "each threshold by bisection on VIN (bracket: designed threshold +- 40 mV, 10 steps, so within 0.039 mV of the comparator's switching point), no mismatch, VDD 1.2 V"}
      - {name: mc, corners: monte_carlo, what: "the same bisection on every Monte Carlo draw of mc_tt_27 (divider and comparators mismatched together): mean, sigma and |mean| + 3 sigma of each threshold's error"}
      - {name: ramp, corners: [tt_27], what: "each threshold by a rising VIN staircase of 0.25 mV per period over the designed threshold +- 4 mV, one decision per period (a method other than bisection)"}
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
      - {name: n_draws, unit: "1", what: "Monte Carlo draws"}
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
  conditions:
    vdd: {value: 1.2, unit: V, held_by: bench}
    t_q: {from: cells/qdiv/sizing.json, key: t_q_s, unit: s}
    t_en: {from: cells/qdiv/sizing.json, key: t_en_s, unit: s}
    t_clk: {from: cells/qdiv/sizing.json, key: t_clk_s, unit: s}
    designed_thresholds: {from: cells/qdiv/sizing.json, key: predicted.thresholds_realized_v, unit: V}
  corners: ci_short
  monte_carlo: mc_tt_27
  views: [sch, pex]
  checks:
    - {name: row5_threshold_error, kind: max, figure: thr_err_3sig_max, limit_from: {row: 5}, gates: true,
       cases: [mc], note: "Row 5: |mean| + 3 sigma of each threshold's error over the Monte Carlo draws of mc_tt_27, divider and comparators together, worst of the four thresholds."}
    - {name: thresholds_share, kind: abs_max, figure: err1, limit_from: {budget: quantizer_threshold}, gates: false,
       cases: [thresholds], note: "Threshold 1's error without mismatch at each corner, beside the quantizer's share of the window budget (a derived design budget); reported, gates nothing."}
    - {name: code, kind: max, figure: code_errors, limit: 0, gates: true, cases: [code], note: "every period's D1..D4 is the expected thermometer code"}
