# Deliberate fault planted in a copy of the specification: row 2's limit weakened in its text.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 2: text differs from the statement's"
edits:
  - old: "is at least 85% with"
    new: "is at least 80% with"
