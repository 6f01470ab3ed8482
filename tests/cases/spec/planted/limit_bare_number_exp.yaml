# Deliberate fault planted in a copy of the specification: row 5's limit as a bare number (25e-3).
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 5.limit: limit 0.025 has no side"
edits:
  - old: "    limit: {max: 25e-3}\n"
    new: "    limit: 25e-3\n"
