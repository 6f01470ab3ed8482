# Deliberate fault planted in a copy of the specification: row 2 measured one way round only.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 2.conditions.imbalance: must be the two cases of 10% imbalance"
edits:
  - old: "      imbalance: [imb_p10, imb_m10]\n      statistic: \"power into the two loads over power from Vin, in steady state\"\n    measured_by: bench.eff_per_state"
    new: "      imbalance: [imb_p10]\n      statistic: \"power into the two loads over power from Vin, in steady state\"\n    measured_by: bench.eff_per_state"
