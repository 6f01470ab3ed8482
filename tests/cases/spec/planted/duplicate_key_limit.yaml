# Deliberate fault planted in a copy of the specification: a duplicate max in row 1's limit (the last value would silently win).
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "duplicate key 'max'"
edits:
  - old: "    limit: {min: 1.1, max: 1.3}\n"
    new: "    limit: {min: 1.1, max: 1.3, max: 1.4}\n"
