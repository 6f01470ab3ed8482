# Deliberate fault planted in a copy of the specification: a share marked as not derived.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "every share is a derived design budget"
edits:
  - old: "      value: 15e-3\n      derived: true\n"
    new: "      value: 15e-3\n      derived: false\n"
