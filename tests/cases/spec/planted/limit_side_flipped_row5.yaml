# Deliberate fault planted in a copy of the specification: row 5's limit given as a min.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 5.limit: .* does not match the statement's words"
edits:
  - old: "    limit: {max: 25e-3}\n"
    new: "    limit: {min: 25e-3}\n"
