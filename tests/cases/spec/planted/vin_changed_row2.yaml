# Deliberate fault planted in a copy of the specification: row 2's Vin moved to 2.5 V.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 2.conditions.vin: must be 2.4"
edits:
  - old: "      vin: 2.4\n"
    new: "      vin: 2.5\n"
