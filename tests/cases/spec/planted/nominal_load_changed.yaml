# Deliberate fault planted in a copy of the specification: the nominal load changed from the binding table's 200 uA.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "imbalance.nominal_load: .* is not the binding table's 200 uA load"
edits:
  - old: "  nominal_load: 200e-6\n"
    new: "  nominal_load: 180e-6\n"
