# Deliberate fault planted in a copy of the specification: the sensor row's limit widened to 3 C.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "stretch row sensor_inaccuracy.limit: .* does not match"
edits:
  - old: "    limit: {min: -2, max: 2}\n"
    new: "    limit: {min: -3, max: 3}\n"
