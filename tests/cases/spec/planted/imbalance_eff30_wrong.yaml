# Deliberate fault planted in a copy of the specification: the 30 % stretch row measured at 10 %.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "stretch row eff_imb30.conditions.imbalance: must be the two cases of 30% imbalance"
edits:
  - old: "      imbalance: [imb_p30, imb_m30]\n"
    new: "      imbalance: [imb_p10, imb_m10]\n"
