# Deliberate fault planted in a copy of the specification: row 4 renumbered as a second row 3.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 3: given twice"
edits:
  - old: "  - id: 4\n"
    new: "  - id: 3\n"
