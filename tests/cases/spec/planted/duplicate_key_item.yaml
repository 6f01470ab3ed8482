# Deliberate fault planted in a copy of the specification: a duplicate status in an item.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "duplicate key 'status'"
edits:
  - old: "    quote: \"an input switch for direct connection\"\n    status: not_built\n"
    new: "    quote: \"an input switch for direct connection\"\n    status: not_built\n    status: built\n"
