# COVAST specification: the one machine-readable specification file.
#
# covast/spec.py loads this file strictly: an unknown key, a duplicate key, a limit
# without its side, a missing or altered binding row, a limit that differs from its
# row's words, an unknown status, a not_applicable item without its reason, a window
# budget that does not add up and a corner token that does not parse each stop the
# load with a message.
#
# The binding rows' text is copied from the statement of work (section "Binding
# table (two 200 uA loads)") by command, and the loader compares each row with the
# statement's line, and each machine-readable limit (value, side, unit) with what the
# row's words state. The specification's limits never change.
#
# Numbers: 30e-6 style exponents are read as numbers (the loader accepts them).
# Units: V, A, mm2, C, "1" (a plain ratio, e.g. efficiency 0.85 = 85 %), code.

schema: covast-spec/1

source:
  title: "Statement of work: COVAST, a stacked-domain switched-capacitor supply with its own sensor neighbour, on SKY130."
  binding_section: "Binding table (two 200 uA loads)"
  stretch_section: "Stretch rows"

# ---------------------------------------------------------------------------
# a) The binding table. Every row has a sided limit (min:, max: or both).
#    measured_by names the item (bench or layout step) that measures the row once
#    it is built; the item's status says whether it is.
# ---------------------------------------------------------------------------
binding:
  - id: 1
    text: "Each domain stays between 1.1 and 1.3 V over the whole 3.0 to 1.3 V discharge, at every corner."
    quantity: domain_voltage
    unit: V
    limit: {min: 1.1, max: 1.3}
    conditions:
      loads: two_200uA
      vin_ramp: {from: 3.0, to: 1.3}
      corners: release
      statistic: "least and greatest instantaneous voltage of each domain over the ramp"
    measured_by: bench.discharge_ramp
  - id: 2
    text: "Efficiency is at least 85% with the loads stacked and directly connected at Vin 2.4 V with 10% imbalance."
    quantity: efficiency
    unit: "1"
    limit: {min: 0.85}
    conditions:
      loads: two_200uA
      vin: 2.4
      state: "loads stacked, input switch closed (direct connection)"
      imbalance: [imb_p10, imb_m10]
      statistic: "power into the two loads over power from Vin, in steady state"
    measured_by: bench.eff_per_state
  - id: 3
    text: "Efficiency averaged over the discharge is at least 55%."
    quantity: efficiency_avg
    unit: "1"
    limit: {min: 0.55}
    conditions:
      loads: two_200uA
      vin_ramp: {from: 3.0, to: 1.3}
      statistic: "efficiency averaged over the whole discharge ramp"
    measured_by: bench.discharge_ramp
  - id: 4
    text: "Controller current drawn from Vin is at most 30 uA on average."
    quantity: controller_current_avg
    unit: A
    limit: {max: 30e-6}
    conditions:
      loads: two_200uA
      vin_ramp: {from: 3.0, to: 1.3}
      statistic: "average controller current drawn from Vin over the discharge ramp"
    measured_by: bench.discharge_ramp
  - id: 5
    text: "Quantizer threshold error is at most 25 mV (3 sigma, Monte Carlo, divider and comparator together)."
    quantity: quantizer_threshold_error
    unit: V
    limit: {max: 25e-3}
    conditions:
      monte_carlo: mc_tt_27
      includes: [divider, comparator]
      statistic: "|mean| + 3 sigma of each threshold's error over the Monte Carlo draws, divider and comparator together"
    measured_by: bench.quantizer_thresholds
  - id: 6
    text: "Area is at most 0.6 mm2, flying capacitors included."
    quantity: area
    unit: mm2
    limit: {max: 0.6}
    conditions:
      includes: [flying capacitors]
      statistic: "bounding-box area of the converter's top layout cell"
    measured_by: layout.central_block

# ---------------------------------------------------------------------------
# b) Stretch rows: measured and printed, they gate nothing (gates: false).
#    A row with no limit in the statement says so with limit: none_stated.
# ---------------------------------------------------------------------------
stretch:
  - id: output_ripple
    section: "Stretch rows"
    text: "output ripple"
    quantity: ripple_half_pp
    unit: V
    limit: none_stated
    limit_reason: "The statement of work lists output ripple as a stretch row and states no limit for it. The window budget below keeps a derived share for ripple; that share is a design budget, not a limit of this row."
    conditions:
      loads: two_200uA
      imbalance: [imb_0, imb_p10, imb_m10, imb_p30, imb_m30]
      statistic: "half the peak-to-peak ripple of each domain, greatest of the two"
    measured_by: bench.imbalance_sweep
    gates: false
  - id: eff_imb30
    section: "Stretch rows"
    text: "efficiency at 30% imbalance"
    quantity: efficiency
    unit: "1"
    limit: none_stated
    limit_reason: "The statement of work lists efficiency at 30% imbalance as a stretch row and states no limit for it."
    conditions:
      loads: two_200uA
      imbalance: [imb_p30, imb_m30]
      statistic: "power into the two loads over power from Vin, in steady state"
    measured_by: bench.imbalance_sweep
    gates: false
  - id: sensor_inaccuracy
    section: "Milestone 2"
    text: "one-point-trim inaccuracy within 2 C from -20 to 85 C"
    quantity: temperature_error
    unit: C
    limit: {min: -2, max: 2}
    conditions:
      temperature_range: {from: -20, to: 85}
      trim: one_point
      statistic: "temperature error after a one-point trim"
    measured_by: m2.temp_sensor
    gates: false
  - id: process_code_spread
    section: "Milestone 2"
    text: "process-code spread"
    quantity: process_code_spread
    unit: code
    limit: none_stated
    limit_reason: "The statement of work names process-code spread as a stretch row of the sensor neighbour and states no limit for it."
    measured_by: m2.process_monitor
    gates: false

# ---------------------------------------------------------------------------
# c) Corners: composable tokens <process>_<temp>, "m" for minus (ss_m40 = ss at -40 C).
#    Process tokens are named by what the devices do: first letter nFET, second
#    pFET (t typical, s slow, f fast). section is the kit library section to load.
# ---------------------------------------------------------------------------
corners:
  kit_note: "The kit's combined library header comment calls section sf 'Slow N/Fast P', but its models do the opposite: section sf is fast nFET / slow pFET, and section fs is slow nFET / fast pFET. Corners here are named by what the devices do, so token fs (fast nFET, slow pFET) loads section sf and token sf (slow nFET, fast pFET) loads section fs."
  processes:
    tt: {nfet: typical, pfet: typical, section: tt}
    ss: {nfet: slow, pfet: slow, section: ss}
    ff: {nfet: fast, pfet: fast, section: ff}
    sf: {nfet: slow, pfet: fast, section: fs}
    fs: {nfet: fast, pfet: slow, section: sf}
  rc_note: "Corner-RC pairs of the parasitic view: each process token is simulated on the netlist extracted at its RC corner (Magic's extraction style ngspice with the kit's variant of that name: nominal is the plain style; hrhc high R and high C; lrlc low R and low C). Slow devices pair with high RC and fast devices with low RC; the skewed and typical corners with nominal."
  rc_corners: [nominal, hrhc, lrlc]
  rc_pairs: {tt: nominal, ss: hrhc, ff: lrlc, sf: nominal, fs: nominal}
  nominal: tt_27
  sets:
    ci: [tt_27, ss_m40, ss_125, ff_m40, ff_125]
    # the short CI form of a new cell: typical and the two extreme corners
    ci_short: [tt_27, ss_m40, ff_125]
    release: [tt_m40, tt_27, tt_125,
              ss_m40, ss_27, ss_125,
              ff_m40, ff_27, ff_125,
              sf_m40, sf_27, sf_125,
              fs_m40, fs_27, fs_125]
  monte_carlo:
    mc_tt_27:
      section: tt_mm
      temperature: 27
      seed_base: 1200
      seed_rule: "draw i (i = 0, 1, 2, ...) runs with seed seed_base + i, set by setseed before the netlist is sourced"
      count: {ci: 32, release: 200}
      statistic: "mean +- 3 sigma over the draws (row 5 gates |mean| + 3 sigma)"
      used_by_rows: [5]

# ---------------------------------------------------------------------------
# d) Load imbalance.
# ---------------------------------------------------------------------------
imbalance:
  definition: "x% imbalance means one load at 200 uA and the other at (1-x)*200 uA, each way round."
  sign: "+x: the UPPER load is 200 uA and the lower (1-x)*200 uA; -x: the LOWER load is 200 uA and the upper (1-x)*200 uA."
  nominal_load: 200e-6
  cases:
    imb_0: 0.0
    imb_p10: 0.10
    imb_m10: -0.10
    imb_p30: 0.30
    imb_m30: -0.30

# ---------------------------------------------------------------------------
# e) How the domain window of row 1 (1.1 to 1.3 V, +-100 mV around 1.2 V) is
#    shared. Every share is a derived design budget (derived: true), NOT a limit
#    of the specification. The shares add up to the half-width exactly.
# ---------------------------------------------------------------------------
window_budget:
  window_row: 1
  center: 1.2
  half_width: 0.1
  shares:
    regulation:
      value: 40e-3
      derived: true
      what: "regulation error between the controller's bounds"
    quantizer_threshold:
      value: 25e-3
      derived: true
      equals_row: 5
      what: "quantizer threshold error (equal to row 5's limit)"
    ladder_static_deviation:
      value: 20e-3
      derived: true
      what: "static deviation of the middle node from half the stack, left by the 2:1 ladder"
    ripple_half_pp:
      value: 15e-3
      derived: true
      what: "ripple, half peak-to-peak"

# ---------------------------------------------------------------------------
# f) Every block, bench, proof, planted fault and view the statement names.
#    status: built | not_built | not_applicable (needs reason) |
#            by_signoff (status given by the sign-off flow of the named cell).
#    quote, when present, is copied from the statement and checked against it.
# ---------------------------------------------------------------------------
items:
  # Milestone 1 blocks
  - id: m1.input_switch
    group: m1_block
    quote: "an input switch for direct connection"
    status: not_built
  - id: m1.gearbox
    group: m1_block
    quote: "a gearbox converter with ideal ratios of 1/2, 2/3 and 3/4"
    status: not_built
  - id: m1.load_stack
    group: m1_block
    quote: "a dynamic load stack that puts the two loads in series or in parallel"
    status: not_built
  - id: m1.ladder_reconfigurable
    group: m1_block
    quote: "a reconfigurable 2:1 ladder that balances the middle node"
    status: not_built
    note: "Only the small, not reconfigurable form exists (item m1.ladder21_small)."
  - id: m1.ladder21_small
    group: m1_block
    name: "2:1 ladder, small form (not reconfigurable), cell ladder21"
    status: by_signoff
    cell: ladder21
  - id: m1.thick_oxide_switches
    group: m1_block
    quote: "thick-oxide switches (nfet_g5v0d10v5, pfet_g5v0d10v5) wherever a switch blocks more than 1.8 V"
    status: not_built
  - id: m1.quantizer
    group: m1_block
    quote: "a 2-bit quantizer made of four clocked comparators on a duty-cycled divider"
    status: by_signoff
    cell: quant2b
  - id: m1.clocked_comparator
    group: m1_block
    name: "clocked comparator, cell clkcmp"
    status: by_signoff
    cell: clkcmp
  - id: m1.quantizer_divider
    group: m1_block
    name: "duty-cycled divider, cell qdiv"
    status: by_signoff
    cell: qdiv
  - id: m1.controller
    group: m1_block
    quote: "a pulse-skipping controller with a lower bound for the stack and double bounds for each domain"
    status: not_built
  - id: m1.fsm_verilog
    group: m1_block
    quote: "a state FSM in Verilog"
    status: not_built
  - id: m1.fsm_python_model
    group: m1_block
    quote: "A Python state model of the FSM"
    status: not_built
  # sizing code
  - id: sizing.cm_vs_switch_loss
    group: sizing
    quote: "charge-multiplier loss versus switch loss"
    status: not_built
    note: "done for the 2:1 ladder only (covast/sizing/ladder21.py); the gearbox, input switch and load stack are not sized yet"
  - id: sizing.storage_energy
    group: sizing
    quote: "storage energy by the paper's equation (1), recomputed"
    status: built
    note: "covast/sizing/quant2b_statemap.py recomputes equation (1) of the paper \"Boosting Wide-Range Conversion Efficiency With Dynamic Voltage-Domain Stacking\" for the 3.0 to 1.3 V discharge with the state map's energy-weighted mean efficiency (ideal elements); the figures are in cells/quant2b/statemap.json and statemap.md, held by python -m covast.sizing.quant2b_statemap --check and tests/test_quant2b_statemap.py"
  # benches
  - id: bench.discharge_ramp
    group: bench
    quote: "a full discharge ramp"
    status: not_built
  - id: bench.eff_per_state
    group: bench
    quote: "efficiency in each state"
    status: not_built
  - id: bench.imbalance_sweep
    group: bench
    quote: "a load imbalance sweep from 0 to 30%"
    status: not_built
  - id: bench.load_steps_startup
    group: bench
    quote: "load steps and start-up"
    status: not_built
  - id: bench.quantizer_thresholds
    group: bench
    quote: "quantizer thresholds"
    status: not_built
  - id: bench.comparator_offset_kickback
    group: bench
    quote: "comparator offset and kickback"
    status: not_built
  # co-simulation
  - id: cosim.fsm
    group: cosim
    quote: "The FSM is co-simulated against the transistor-level stage."
    status: not_built
  # proofs
  - id: proof.pex_resim
    group: proof
    quote: "the extracted layout is re-simulated against the table"
    status: not_built
  - id: proof.fsm_model_agrees
    group: proof
    quote: "A Python state model of the FSM must agree with the d_cosim run on every state change along the discharge ramp"
    status: not_built
  # the statement's four planted faults
  - id: fault.ladder_cap_halved
    group: fault_statement
    quote: "a patch that halves one ladder flying capacitor, which pushes a domain out of margin under imbalance"
    status: built
    note: "planted on cell ladder21 as fault ladder_flying_cap_halved (tests/faults), in the schematic and the layout alike; the specification gate on the extracted view fails it"
  - id: fault.divider_cut_10pct
    group: fault_statement
    quote: "a divider resistor cut by 10%, which shifts a quantizer threshold past its limit"
    status: built
    note: "planted on cell qdiv as fault qdiv_divider_cut_10pct (tests/faults, patch qdiv_resistor_cut_10pct: the tap string's lowest device 10 % shorter in the schematic and the layout); it moves threshold 4 by +35.7 mV (ratios case, schematic, tt_27), past the window budget's quantizer share (25 mV, row 5's limit); the specification gate (make sim, check thr4_placement) fails it"
  - id: fault.fsm_swap
    group: fault_statement
    quote: "a patch to the FSM that swaps the series and parallel states"
    status: not_built
  - id: fault.guard_ring_dropped
    group: fault_statement
    quote: "a layout script patch that drops the guard ring around the quantizer, which must fail a ring-presence layout check"
    status: built
    note: "planted on cell quant2b as fault quant2b_guard_ring_dropped (tests/faults/quant2b_faults.yaml): the patch removes the guard ring from covast/layout/quant2b.py and the ring gate fails (device regions outside any ring); run on every CI run"
  # the CI faults
  - id: ci_fault.device_missized
    group: fault_ci
    quote: "a key device mis-sized"
    status: built
    note: "planted on cell ladder21, the one design laid out so far, as fault ladder_switch_half_width_layout (tests/faults); each later design adds its own"
  - id: ci_fault.net_shorted
    group: fault_ci
    quote: "a net shorted or opened in the layout"
    name: "a net shorted in the layout"
    status: built
    note: "planted on cell ladder21, the one design laid out so far, as fault ladder_net_shorted (tests/faults); each later design adds its own"
  - id: ci_fault.net_opened
    group: fault_ci
    quote: "a net shorted or opened in the layout"
    name: "a net opened in the layout"
    status: built
    note: "planted on cell ladder21, the one design laid out so far, as fault ladder_net_opened (tests/faults); each later design adds its own"
  - id: ci_fault.spacing_cut
    group: fault_ci
    quote: "a spacing cut"
    status: built
    note: "planted on cell ladder21, the one design laid out so far, as fault ladder_spacing_cut (tests/faults); each later design adds its own"
  - id: ci_fault.wl_past_tolerance
    group: fault_ci
    quote: "one device's W or L just past the setup's tolerance"
    status: built
    note: "planted on cell ladder21, the one design laid out so far, as fault ladder_w_past_tolerance (tests/faults); each later design adds its own"
  - id: ci_fault.ports_swapped
    group: fault_ci
    quote: "two ports swapped in the subcircuit line"
    status: built
    note: "planted on cell ladder21, the one design laid out so far, as fault ladder_ports_swapped (tests/faults); each later design adds its own"
  # Milestone 2
  - id: m2.temp_sensor
    group: m2
    quote: "a dVBE temperature sensor from pnp_05v5 pairs, with a clocked comparator readout"
    status: not_built
  - id: m2.process_monitor
    group: m2
    quote: "a process monitor made of skewed ring oscillators with counters"
    status: not_built
  - id: m2.fsm_process_code
    group: m2
    quote: "The FSM uses the process code to set the converter's maximum switching rate."
    status: not_built
  # Milestone 3 hand-over views and option
  - id: m3.symbol
    group: m3
    quote: "symbol"
    status: not_built
  - id: m3.lef
    group: m3
    quote: "LEF"
    status: not_built
  - id: m3.verilog_a
    group: m3
    quote: "a Verilog-A model compiled by OpenVAF and checked against the netlist"
    status: not_built
  - id: m3.datasheet
    group: m3
    quote: "and a datasheet"
    name: "the converter's datasheet (hand-over view)"
    status: not_built
  - id: m3.four_load_stack
    group: m3
    quote: "a four-load stack option for chips with more domains"
    status: not_built
  # primitives the statement names that no cell draws yet (MOS rows, cap_mim_m3_1 arrays and
  # guard rings exist in covast/layout/prims.py)
  - id: primitive.res_xhigh_po_strip
    group: primitive
    quote: "res_xhigh_po strips"
    status: built
    note: "covast/layout/prims.py res_strip and res_series (res_xhigh_po at the kit's binned widths, dummies, contacts), held by tests/test_prims.py (all three DRC sections clean, Magic extracts res_xhigh_po_<w> with the drawn l, just-inside and just-outside cases); drawn by the divider qdiv"
  - id: primitive.pnp_05v5_cell
    group: primitive
    quote: "pnp_05v5 cells"
    status: not_built
    note: "the temperature sensor of Milestone 2 will draw them"
  # what CI must run
  - id: ci.xschem_benches
    group: ci
    quote: "using xschem for schematics and benches"
    name: "every bench an xschem testbench, netlisted in batch"
    status: built
    note: "the one bench so far, the ladder's (benches/ladder21/ladder21_tb.sch), is an xschem testbench netlisted in batch by covast/sim/run.py; each later cell brings its own"
  - id: ci.mc_short
    group: ci
    quote: "plus a short fixed-seed Monte Carlo where matching matters"
    status: not_built
    note: "the comparator (clkcmp) and the quantizer (quant2b) benches run mc_tt_27 at the CI count (32 draws, seeds 1200-1231), but CI signs off neither yet: clkcmp's sign-off takes about 14 minutes on 2 cores and quant2b's extracted view does not pass the extraction's resistor limit (README, table of cells)"
  - id: ci.sixty_minutes
    group: ci
    quote: "and ends within 60 minutes"
    name: "CI within 60 minutes on 2 cores with every cell: a short CI form per cell next to its full release form"
    status: not_built
    note: ".ci/run prints its own duration and each cell's sign-off and fault time (covast/citime.py), a figure that gates nothing; one cell costs several minutes on 2 cores, so ten or more cells need each a short CI form (tt and two extreme corners, short benches). The flow now has the corner set ci_short (tt_27, ss_m40, ff_125) that a cell's corners may name; no cell uses it yet and the 60 minutes with every cell are not shown"
  # layout of the whole converter (row 6 is measured on it)
  - id: layout.central_block
    group: layout
    quote: "The central block is laid out whole"
    status: not_built
  # named by the statement, not applicable to this design
  - id: test.memory_pattern
    group: test
    quote: "memories also pass a transistor-level write-and-read pattern test"
    status: not_applicable
    reason: "This design has no memory array: the converter, its controller, the FSM and the sensor neighbour hold no memory, so there is nothing for a write-and-read pattern test to exercise."

# ---------------------------------------------------------------------------
# g) Cells that go through the sign-off spine.
# ---------------------------------------------------------------------------
cells:
  ladder21:
    item: m1.ladder21_small
    ports:
      - {name: VTOP, domain: stack, role: "top of the stack (2.4 V with direct connection)"}
      - {name: VMID, domain: stack, role: "middle node: ground of the upper domain, supply of the lower"}
      - {name: VSS, domain: stack, role: "bottom of the stack, substrate"}
      - {name: P1U, domain: upper, role: "phase 1 of the upper domain, active high"}
      - {name: P2U, domain: upper, role: "phase 2 of the upper domain, active high"}
      - {name: P1L, domain: lower, role: "phase 1 of the lower domain, active high"}
      - {name: P2L, domain: lower, role: "phase 2 of the lower domain, active high"}
    bench:
      kind: periodic
      name: ladder21
      folder: benches/ladder21
      command: "python -m covast.sim.run --cell ladder21 --view {view} --corners ci"
      results: "build/ladder21/{view}/results.json"
      # The bench is an xschem testbench (in the bench folder) holding the cell's symbol, the
      # sources, each load behind a 0 V sense source, the decoupling, the phase sources and the
      # ngspice control (an included file). The runner netlists it with xschem in batch, removes
      # the DUT's .subckt that xschem expands from the cell's schematic, and includes the view's
      # DUT netlist instead: the same bench on every view.
      testbench: ladder21_tb.sch
      control: ladder21_control.spice
      dut_instance: x1
      # sources whose currents the control script saves (ngspice names, lower case)
      currents: [vtop, vvss, bp1u, bp2u, bp1l, bp2l, vsense_up, vsense_lo]
      # one transient of n_settle + 2 n_win periods (+ t_off) at steps_per_period per period;
      # figures over the last n_win periods, the window before it for the settling check
      timing: {t_edge_s: 1e-10, n_settle: 50, n_win: 10, t_off_periods: 0.25, steps_per_period: 100, timeout_s: 900}
      settle: {figure: v_lower_mean, previous: aux_v_lower_mean_prev, tol: 1e-4}
      # Each figure: how the runner's Python recomputes it from the waveforms (the control script
      # computes it with meas); tol is the largest |ngspice - python| allowed (meas prints 7 digits).
      figures:
        - {name: v_upper_min, min: [vtop, vmid], tol: 1e-5}
        - {name: v_upper_max, max: [vtop, vmid], tol: 1e-5}
        - {name: v_lower_min, min: [vmid, vss], tol: 1e-5}
        - {name: v_lower_max, max: [vmid, vss], tol: 1e-5}
        - {name: v_upper_mean, avg: [vtop, vmid], tol: 1e-5}
        - {name: v_lower_mean, avg: [vmid, vss], tol: 1e-5}
        - {name: dev_mid, expr: "v_lower_mean - aux_v_stack_mean / 2", tol: 1e-5}
        - {name: ripple_upper_hpp, expr: "(v_upper_max - v_upper_min) / 2", tol: 1e-5}
        - {name: ripple_lower_hpp, expr: "(v_lower_max - v_lower_min) / 2", tol: 1e-5}
        # spiky source currents: meas and the trapezoid over the saved points differ by up to about 4e-5
        - {name: eff_ladder, expr: "aux_p_load / (aux_p_src_top + aux_p_src_ph)", tol: 2e-4}
      aux:
        - {name: aux_v_stack_mean, avg: [vtop, vss], tol: 1e-5}
        - {name: aux_v_lower_mean_prev, avg: [vmid, vss], window: previous, tol: 1e-5}
        - {name: aux_p_src_top, power_from: [{source: vtop, across: [vtop, "0"]}], tol: 2e-7}
        - name: aux_p_src_ph
          power_from:
            - {source: bp1u, across: [p1u, vmid]}
            - {source: bp2u, across: [p2u, vmid]}
            - {source: bp1l, across: [p1l, vss]}
            - {source: bp2l, across: [p2l, vss]}
          tol: 2e-7
        # load power from the currents measured through each load's 0 V sense source
        - name: aux_p_load
          power_into:
            - {source: vsense_up, across: [vtop, vmid]}
            - {source: vsense_lo, across: [vmid, vss]}
          tol: 2e-7
        - {name: aux_i_src_top, current_from: vtop, tol: 2e-8}
        - {name: aux_i_load_up, current_into: vsense_up, tol: 2e-8}
        - {name: aux_i_load_lo, current_into: vsense_lo, tol: 2e-8}
      balances:
        - name: energy balance
          value: "aux_p_src_top + aux_p_src_ph - aux_p_load"
          at_least: "-1e-3 * (aux_p_src_top + aux_p_src_ph)"
          note: "over a settled window the cell cannot give the loads more energy than the sources put in (also catches a source power counted with the wrong sign)"
        - name: charge balance
          value: "aux_i_src_top - aux_i_load_up"
          at_least: "(aux_i_load_lo - aux_i_load_up) / 2 - 1e-3 * (aux_i_load_up + aux_i_load_lo)"
          note: "a 2:1 ladder moves charge between the domains at that ratio, and its drivers and parasitics only add to what it draws from the top; the load currents are the measured ones"
      # the datasheet's table of every run
      run_table:
        - {figure: v_upper_min, heading: "v_upper_min (V)", scale: 1, format: ".4f"}
        - {figure: v_upper_max, heading: "v_upper_max (V)", scale: 1, format: ".4f"}
        - {figure: v_lower_min, heading: "v_lower_min (V)", scale: 1, format: ".4f"}
        - {figure: v_lower_max, heading: "v_lower_max (V)", scale: 1, format: ".4f"}
        - {figure: dev_mid, heading: "dev_mid (mV)", scale: 1e3, format: "+.2f"}
        - {figure: ripple_upper_hpp, heading: "ripple_upper_hpp (mV)", scale: 1e3, format: ".2f"}
        - {figure: ripple_lower_hpp, heading: "ripple_lower_hpp (mV)", scale: 1e3, format: ".2f"}
        - {figure: eff_ladder, heading: "eff_ladder", scale: 1, format: ".4f"}
    conditions:
      vtop: {value: 2.4, unit: V, held_by: bench}
      loads:
        count: 2
        nominal: 200e-6
        cases: [imb_0, imb_p10, imb_m10, imb_p30, imb_m30]
      load_decoupling:
        value: 1e-9
        unit: F
        held_by: bench
        note: "Each load domain carries 1 nF of its own decoupling (a bench element across each load, as a microcontroller domain's on-chip decoupling). A well-decoupled middle node is the worst case for the ladder's mean deviation: less decoupling shares the ladder's charge packets and lowers the mean deviation while it raises the ripple."
      f_switch:
        from: cells/ladder21/sizing.json
        key: f_sw_hz
        note: "the bench drives the phases at the switching frequency the sizing code wrote"
      dead_time:
        from: cells/ladder21/sizing.json
        key: t_dead_s
        note: "the bench's non-overlap between the two phases is the dead time the sizing code wrote"
    corners: ci
    views: [sch, pex]
    checks:
      - name: domain_window
        kind: window
        limit_from: {row: 1}
        gates: true
        cases: all
        terms:
          - {domain: upper, min_figure: v_upper_min, max_figure: v_upper_max}
          - {domain: lower, min_figure: v_lower_min, max_figure: v_lower_max}
        note: "Applies row 1's limits (min 1.1 V, max 1.3 V) to each domain at every CI corner, every imbalance case and both views, with VTOP held at 2.4 V by the bench. Passing it does not meet row 1, which asks for the whole 3.0 to 1.3 V discharge."
      - name: ladder_share
        kind: abs_max
        figure: dev_mid
        limit_from: {budget: ladder_static_deviation}
        gates: true
        cases: all
        note: "|dev_mid| (middle node minus half the stack, sign kept in the report) within the ladder's share of the window budget: a derived design budget, gated for this cell, not a limit of the specification."
      - name: eff_ladder_imb10
        kind: report
        figures: [eff_ladder]
        worst: min
        cases: [imb_p10, imb_m10]
        partial_for_row: 2
        gates: false
        note: "Ladder efficiency at 10% imbalance: a partial figure for row 2 (the row asks for the whole converter); it gates nothing and row 2 stays unmet."
      - name: eff_ladder_imb30
        kind: report
        figures: [eff_ladder]
        worst: min
        cases: [imb_p30, imb_m30]
        stretch: eff_imb30
        gates: false
        note: "Ladder efficiency at 30% imbalance (stretch row, no limit stated): the ladder's own part of the figure only; it gates nothing."
      - name: ripple_hpp
        kind: report
        figures: [ripple_upper_hpp, ripple_lower_hpp]
        worst: max
        cases: all
        stretch: output_ripple
        budget: ripple_half_pp
        gates: false
        note: "Ripple, half peak-to-peak (stretch row; no limit stated). Shown beside the derived ripple share of the window budget; gates nothing."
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
        what: "the extraction passed with an R+C view (reduced exactly; signoff/pex.json, its view.extraction) and the extracted netlist simulated by the same bench at every CI corner and imbalance case (pex/results.json, every record status ok)"
      - id: ring
        report: signoff/ring.json
        what: "guard-ring presence check of the layout"
      - id: devices_sch
        report: signoff/devices_sch.json
        what: "device check of the schematic netlist: only kit devices in the cell, no ideal element (plain R/C/L, controlled or behavioural source, switch model), no device over its kit rating in any bench run (1.8 V devices: 1.8 V on every pin pair; the MIM capacitors have no documented rating and are listed unchecked)"
        details_true: [kit_devices_only, stress_ok]
      - id: devices_pex
        report: signoff/devices_pex.json
        what: "device check of the extracted netlist: only kit devices (plus the extraction's parasitic R and C), no device over its kit rating in any bench run (as the schematic's)"
        details_true: [kit_devices_only, stress_ok]
    independent:
      module: covast.sizing.ladder21_model
      note: "The independent simulation behind every figure (python -m covast.independent, run by make sim and make pex after the bench): the exact periodic steady state of the ladder's switched network (switches as the conductances the device characterisation gives at the corner, with the drivers' delays; on the extracted view the extraction's capacitances between the switching nodes, VMID and the rails, and each switch's wiring resistance from the reduced R+C netlist, rail port to source terminals plus drain terminals to the flying capacitor's units, in series with its channel), sharing no code with the bench or its measures. Each bench figure must agree with its prediction within the tolerance below: |bench - predicted| <= abs + rel * |predicted|, of the figure itself, of its excursion from the domain's mean (from:), or of its distance from half the stack (center:). A factor of 2 on the compared quantity q is caught wherever |q| > abs / (1 - rel): every domain level and efficiency; dev_mid and the means beyond 0.15 mV from half the stack (every case but zero imbalance on the schematic view, where dev_mid is 0); ripple beyond 0.067 mV (every case with imbalance); excursions beyond 0.133 mV (the 30 % cases and the larger excursion at 10 %). dev_mid with its sign swapped is caught wherever |dev_mid| > 0.15 mV, and a domain's least value reported as its greatest (and the reverse) wherever the domain's peak-to-peak exceeds 0.12 mV plus a tenth of the larger excursion (every case with imbalance, and zero imbalance on the extracted view at tt and ss). tests/test_independent.py plants each on a copy of the bench's output. Agreement seen at the CI corners on both views, at three sizings (40, 48 and 47 units per flying capacitor) with the C-only extracted view: dev_mid within 0.05 mV (schematic) and 0.21 mV (extracted), excursions within 0.02 mV and 0.093 mV, ripple within 0.008 mV and 0.043 mV, efficiency 0.0017-0.0049 above the bench. On the R+C extracted view (47 units, 6207a84): dev_mid within 0.27 mV, excursions 0.074 mV, ripple 0.035 mV, efficiency 0.0035-0.0047 above the bench; without the wiring the model missed dev_mid by up to 0.80 mV at ss_m40 and ss_125. No tolerance was changed for the R+C view."
      tolerances:
        dev_mid: {abs: 0.15e-3, rel: 0.02, why: "Middle node minus half the stack, sign kept: 0.15 mV plus 2 % (0.51 mV at 18 mV). The model's largest difference at the CI corners is 0.27 mV at 16.8 mV on the R+C extracted view (0.21 mV at 18 mV on the earlier C-only view; the extraction's couplings to the gate nets are left out). A swapped sign differs by twice the value (at least 3.3 mV on the extracted view), a factor of 2 by the value."}
        v_upper_mean: {center: 1.2, abs: 0.15e-3, rel: 0.02, why: "The upper domain's mean, as its distance from half the stack (1.2 V): the same quantity as dev_mid with the other sign, so the same tolerance; a factor of 2 on the mean (2.4 V) is off by 1.2 V."}
        v_lower_mean: {center: 1.2, abs: 0.15e-3, rel: 0.02, why: "The lower domain's mean, as its distance from half the stack (1.2 V): the same quantity as dev_mid, so the same tolerance."}
        v_upper_min: {from: v_upper_mean, abs: 0.12e-3, rel: 0.10, why: "Checked as its excursion below the domain's mean (negative), so a greatest value reported as the least fails whatever the absolute accuracy: 0.12 mV plus 10 %. The model's largest difference is 0.093 mV, at zero imbalance on the extracted view at ss_m40, where the middle node's spikes at the switching instants are set by the switches' gate edges (about 2 ns at ss_m40), which the model follows only through the drivers' 50 % delays."}
        v_upper_max: {from: v_upper_mean, abs: 0.12e-3, rel: 0.10, why: "Its excursion above the domain's mean (positive); as v_upper_min."}
        v_lower_min: {from: v_lower_mean, abs: 0.12e-3, rel: 0.10, why: "Its excursion below the domain's mean; as v_upper_min."}
        v_lower_max: {from: v_lower_mean, abs: 0.12e-3, rel: 0.10, why: "Its excursion above the domain's mean; as v_upper_min."}
        ripple_upper_hpp: {abs: 0.06e-3, rel: 0.10, why: "Half peak-to-peak: 0.06 mV plus 10 %. The largest difference is 0.043 mV (zero imbalance, extracted view, ss_m40, as for the excursions); at 10 % imbalance (0.11-0.19 mV) a factor of 2 is off by more than 0.1 mV, over the tolerance."}
        ripple_lower_hpp: {abs: 0.06e-3, rel: 0.10, why: "As ripple_upper_hpp (the stack is held, so the two ripples are one)."}
        eff_ladder: {abs: 0.008, rel: 0.0, why: "Load power over all input power: 0.008 absolute. The model's loss is 10-20 % under the bench's (1.7-4.9 thousandths of efficiency, about 1.2 uW on the schematic view at every corner and up to 1.7 uW on the extracted view). Not in the model: the charge the switches' channels exchange with a switching node while it swings, and conduction while two switches on one node are both partly on; which of them makes the difference was not measured. The smallest loss at the CI corners is 0.017 (schematic view), so a doubled loss is off by more than 0.017, a halved one by more than 0.008, and both fail."}
    faults:
      - id: ladder_flying_cap_halved
        what: "one ladder flying capacitor at half its value (schematic and layout)"
        must_fail: spec_pex
        note: "On the schematic the halved capacitor moves the middle node by about 17.5-17.8 mV at the worst corners (the independent model's prediction for the sizing of 9eb2167), inside the 20 mV share; the extracted view adds the bottom-plate offset and leaves the share (model: -20.9 mV at ss_m40, -30 %). So the fault is planted in both views and judged on the extracted one. The design was not made weaker to catch it."
        covers: fault.ladder_cap_halved
        status: built
      - id: ladder_switch_half_width_layout
        what: "a key switch drawn at half its width in the layout"
        must_fail: lvs
        covers: ci_fault.device_missized
        status: built
      - id: ladder_w_past_tolerance
        what: "one device's W just past netgen's tolerance"
        must_fail: lvs
        covers: ci_fault.wl_past_tolerance
        status: built
      - id: ladder_l_past_tolerance
        what: "one device's L just past netgen's tolerance"
        must_fail: lvs
        note: "The L half of the statement's W/L fault; ci_fault.wl_past_tolerance is covered by the W fault above, so this one names no item."
        status: built
      - id: ladder_ports_swapped
        what: "two ports swapped in the cell's .subckt line"
        must_fail: lvs
        covers: ci_fault.ports_swapped
        status: built
      - id: ladder_net_shorted
        what: "a net shorted in the layout"
        must_fail: lvs
        covers: ci_fault.net_shorted
        status: built
      - id: ladder_net_opened
        what: "a net opened in the layout"
        must_fail: lvs
        covers: ci_fault.net_opened
        status: built
      - id: ladder_spacing_cut
        what: "a spacing cut just past its rule"
        must_fail: drc
        covers: ci_fault.spacing_cut
        status: built
      - id: ladder_npc_deleted
        what: "the npc box over one switch row's gate contacts deleted (licon.15)"
        must_fail: drc
        status: built
      - id: ladder_npc_enclosure_cut
        what: "npc enclosure of a poly contact cut from 0.100 to 0.095 um (licon.15)"
        must_fail: drc
        status: built
      - id: ladder_pdiff_moved
        what: "a p-diffusion moved 5 nm, so the psdm enclosure drops from 0.125 to 0.120 um (psd.5a)"
        must_fail: drc
        status: built
      - id: ladder_ring_dropped
        what: "the cell's guard ring dropped"
        must_fail: ring
        status: built
      - id: ladder_ideal_capacitor
        what: "an ideal capacitor placed in the cell"
        must_fail: devices_sch
        status: built
