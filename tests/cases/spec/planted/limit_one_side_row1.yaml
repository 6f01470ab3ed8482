# Deliberate fault planted in a copy of the specification: row 1's max side dropped.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 1.limit: .* does not match the statement's words"
edits:
  - old: "    limit: {min: 1.1, max: 1.3}\n"
    new: "    limit: {min: 1.1}\n"
