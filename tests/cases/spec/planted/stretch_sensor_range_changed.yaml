# Deliberate fault planted in a copy of the specification: the sensor row's temperature range cut.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "temperature_range: must be from -20 to 85 C"
edits:
  - old: "      temperature_range: {from: -20, to: 85}\n"
    new: "      temperature_range: {from: 0, to: 85}\n"
