# Deliberate fault planted in a copy of the specification: the sensor row's limit as a bare number.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "stretch row sensor_inaccuracy.limit: limit 2 has no side"
edits:
  - old: "    limit: {min: -2, max: 2}\n"
    new: "    limit: 2\n"
