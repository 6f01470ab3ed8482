# Deliberate fault planted in a copy of the specification: a half-width that is not row 1's.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "do not match row 1's"
edits:
  - old: "  half_width: 0.1\n"
    new: "  half_width: 0.12\n"
