# Deliberate fault planted in a copy of the specification: a nominal corner outside the ci set.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "corners.nominal: 'sf_27' is not in the ci set"
edits:
  - old: "  nominal: tt_27\n"
    new: "  nominal: sf_27\n"
