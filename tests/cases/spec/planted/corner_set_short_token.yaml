# Deliberate fault planted in a copy of the specification: the short CI set with a corner
# token that does not parse.
expect: "corners.sets.ci_short: corner token 'ff125' does not parse"
edits:
  - old: "    ci_short: [tt_27, ss_m40, ff_125]\n"
    new: "    ci_short: [tt_27, ss_m40, ff125]\n"
