qdiv:
  item: m1.quantizer_divider
  budgets:
    ratio_err: {value: 0.0045, unit: "1", derived: true, what: "divider ratio error |mean| + 3 sigma of each threshold, tap and reference together (about 13 mV at 2.9 V)"}
  conditions:
    vdd: {value: 1.2, unit: V, held_by: bench}
    vdd_stress: {value: 1.3, unit: V, held_by: bench}
    vin_settle: {value: [1.3, 3.0], unit: V, held_by: bench}
    vin_current: {value: [3.0, 2.4], unit: V, held_by: bench}
    vin_stress: {value: 3.0, unit: V, held_by: bench}
    c_tap: {value: 30e-15, unit: F, held_by: bench}
    c_vref: {value: 120e-15, unit: F, held_by: bench}
