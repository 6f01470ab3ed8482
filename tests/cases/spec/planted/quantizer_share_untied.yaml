# Deliberate fault planted in a copy of the specification: the quantizer share's tie to row 5 removed.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "tied to row 5's limit"
edits:
  - old: "      equals_row: 5\n"
    new: ""
