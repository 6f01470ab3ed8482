# Deliberate fault planted in a copy of the specification: an unknown top-level key.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "unknown key 'extra'"
edits:
  - old: "schema: covast-spec/1\n"
    new: "schema: covast-spec/1\nextra: 1\n"
