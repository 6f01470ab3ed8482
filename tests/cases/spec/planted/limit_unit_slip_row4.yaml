# Deliberate fault planted in a copy of the specification: row 4's limit written in mA instead of uA.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 4.limit: .* does not match the statement's words"
edits:
  - old: "    limit: {max: 30e-6}\n"
    new: "    limit: {max: 30e-3}\n"
