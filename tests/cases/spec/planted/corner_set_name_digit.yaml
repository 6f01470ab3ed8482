# Deliberate fault planted in a copy of the specification: a corner set whose name could read
# as a corner token.
expect: "corners.sets: 'tt_27' is not a set name"
edits:
  - old: "    ci_short: [tt_27, ss_m40, ff_125]\n"
    new: "    ci_short: [tt_27, ss_m40, ff_125]\n    tt_27: [tt_27]\n"
