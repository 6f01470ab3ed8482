qdiv:
  item: m1.quantizer_divider
  budgets:
    ratio_err: {value: 0.0045, unit: "1", derived: true, what: "divider ratio error |mean| + 3 sigma of each threshold, tap and reference together (about 13 mV at 2.9 V)"}
