# Deliberate fault planted in a copy of the specification: a corner of an unknown process.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "corner token 'nokit_27' does not parse"
edits:
  - old: "    ci: [tt_27, ss_m40,"
    new: "    ci: [nokit_27, ss_m40,"
