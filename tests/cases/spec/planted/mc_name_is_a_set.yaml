# Deliberate fault planted in a copy of the specification: a Monte Carlo entry named as a
# corner set (a record's corner would be ambiguous).
expect: "corners.monte_carlo.ci_short: a Monte Carlo entry and a corner set share the name"
edits:
  - old: "    mc_tt_27:\n"
    new: "    ci_short:\n"
  - old: "      monte_carlo: mc_tt_27\n"
    new: "      monte_carlo: ci_short\n"
