# Deliberate fault planted in a copy of the specification: the quantizer share moved away from row 5's limit (and the ripple share moved to keep the sum).
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "is not equal to row 5's max limit"
edits:
  - old: "      value: 25e-3\n      derived: true\n"
    new: "      value: 24e-3\n      derived: true\n"
  - old: "      value: 15e-3\n"
    new: "      value: 16e-3\n"
