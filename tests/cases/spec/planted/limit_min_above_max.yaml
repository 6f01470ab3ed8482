# Deliberate fault planted in a copy of the specification: row 1's sides swapped.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "min 1.3 is not below max 1.1"
edits:
  - old: "    limit: {min: 1.1, max: 1.3}\n"
    new: "    limit: {min: 1.3, max: 1.1}\n"
