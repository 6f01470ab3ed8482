# Deliberate fault planted in a copy of the specification: a duplicate top-level key.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "duplicate key 'schema'"
edits:
  - old: "schema: covast-spec/1\n"
    new: "schema: covast-spec/1\nschema: covast-spec/1\n"
