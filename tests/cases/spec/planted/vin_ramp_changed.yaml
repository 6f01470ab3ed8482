# Deliberate fault planted in a copy of the specification: row 3's discharge range shortened.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 3.conditions.vin_ramp: must be from 3.0 to 1.3 V"
edits:
  - old: "      vin_ramp: {from: 3.0, to: 1.3}\n      statistic: \"efficiency averaged"
    new: "      vin_ramp: {from: 3.0, to: 1.5}\n      statistic: \"efficiency averaged"
