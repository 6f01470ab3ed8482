# Deliberate fault planted in a copy of the specification: imb_p10 given the value of imb_m10.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "imbalance.cases.imb_p10: value -0.1 does not match its name"
edits:
  - old: "    imb_p10: 0.10\n"
    new: "    imb_p10: -0.10\n"
