# Deliberate fault planted in a copy of the specification: a check's limit taken from row `true`.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "limit_from.row: True is not a binding row id"
edits:
  - old: "        limit_from: {row: 1}\n"
    new: "        limit_from: {row: true}\n"
