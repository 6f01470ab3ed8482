# Deliberate fault planted in a copy of the specification: row 6's limit as a bare number.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 6.limit: limit 0.6 has no side"
edits:
  - old: "    limit: {max: 0.6}\n"
    new: "    limit: 0.6\n"
