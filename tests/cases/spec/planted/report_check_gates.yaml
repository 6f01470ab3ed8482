# Deliberate fault planted in a copy of the specification: a reported figure made to gate.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "a report check gates nothing"
edits:
  - old: "        partial_for_row: 2\n        gates: false\n"
    new: "        partial_for_row: 2\n        gates: true\n"
