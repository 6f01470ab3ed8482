# Deliberate fault planted in a copy of the specification: the ladder share cut to 19 mV.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "shares add up to 0.099 V, not the window half-width 0.1 V"
edits:
  - old: "      value: 20e-3\n"
    new: "      value: 19e-3\n"
