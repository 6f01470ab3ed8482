# A cell fragment written for the tests (spec/cells/<cell>.yaml form): a script bench with
# Monte Carlo, named conditions, its own derived budgets and every judged check kind.
# tests/test_spec.py loads it beside a copy of spec/covast.yaml that holds its item
# (m1.test_cell, by_signoff, cell tcell); each case in planted/ edits a copy of it.
tcell:
  item: m1.test_cell
  ports:
    - {name: VIN, domain: input, role: "storage capacitor, 3.0 V down to 1.3 V"}
    - {name: EN, domain: lower, role: "enable"}
    - {name: VDD, domain: lower, role: "lower domain supply"}
    - {name: VSS, domain: stack, role: "ground"}
    - {name: OUT, domain: lower, role: "output"}
  budgets:
    err_3sig: {value: 4e-3, unit: V, derived: true, what: "error |mean| + 3 sigma"}
    delay_max: {value: 2e-9, unit: s, derived: true, what: "decision time"}
  bench:
    kind: script
    name: tcell
    folder: benches/tcell
    testbenches: [tcell_tb.sch, tcell_mc_tb.sch]
    module: covast.benches.tcell
    dut_instance: x1
    results: "build/tcell/{view}/results.json"
    cases:
      - {name: err_mc, corners: monte_carlo, what: "error over the Monte Carlo draws"}
      - {name: decision, corners: all, what: "decision at every corner"}
      - {name: settle, corners: [ss_m40], what: "settling at the slow cold corner"}
    figures:
      - {name: err_3sig, unit: V, what: "|mean| + 3 sigma of the error"}
      - {name: thr_err, unit: V, what: "threshold error, worst threshold"}
      - {name: delay, unit: s, what: "decision time"}
      - {name: v_out_high, unit: V, what: "output high level"}
    run_table:
      - {figure: err_3sig, heading: "err |mean|+3s (mV)", scale: 1e3, format: ".2f"}
      - {figure: delay, heading: "delay (ns)", scale: 1e9, format: ".3f"}
  conditions:
    vdd: {value: 1.2, unit: V, held_by: bench}
    t_en: {from: cells/tcell/sizing.json, key: t_en_s, unit: s, note: "from the sizing"}
  corners: ci_short
  monte_carlo: mc_tt_27
  views: [sch, pex]
  checks:
    - {name: err_budget, kind: max, figure: err_3sig, limit_from: {cell_budget: err_3sig}, gates: true,
       cases: [err_mc], note: "derived budget"}
    - {name: row5, kind: max, figure: thr_err, limit_from: {row: 5}, full_row: true, gates: true,
       cases: [err_mc], note: "row 5 itself"}
    - {name: delay_budget, kind: max, figure: delay, limit_from: {cell_budget: delay_max}, gates: true,
       cases: [decision, settle], note: "derived budget"}
    - {name: out_high, kind: min, figure: v_out_high, limit_from: {row: 1}, gates: true,
       cases: [decision], note: "row 1's min applied to a level"}
    - {name: err_share, kind: abs_max, figure: err_3sig, limit_from: {cell_budget: err_3sig}, gates: true,
       cases: [err_mc], note: "abs_max from a cell budget"}
    - {name: err_window, kind: abs_max, figure: thr_err, limit_from: {budget: quantizer_threshold}, gates: true,
       cases: [err_mc], note: "abs_max from a window share"}
    - {name: delay_report, kind: report, figures: [delay], worst: max, cases: [decision, settle], gates: false, note: "reported"}
  gates:
    - {id: drc, report: signoff/drc.json, what: "drc", details_zero: [magic_full_count]}
    - {id: lvs, report: signoff/lvs.json, what: "lvs", details_true: [netgen_match]}
    - {id: pex, report: signoff/pex.json, what: "pex"}
    - {id: ring, report: signoff/ring.json, what: "ring"}
    - {id: devices_sch, report: signoff/devices_sch.json, what: "devices", details_true: [stress_ok]}
    - {id: devices_pex, report: signoff/devices_pex.json, what: "devices", details_true: [stress_ok]}
  independent:
    module: covast.sizing.tcell_model
    note: "a model"
    tolerances:
      err_3sig: {abs: 1e-3, rel: 0.2, why: "why"}
  faults:
    - {id: tcell_ring_dropped, what: "ring dropped", must_fail: ring, status: not_built}
