# Deliberate fault planted in a copy of the specification: row 6's unit changed to um2.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 6.unit: 'um2' not one of"
edits:
  - old: "    unit: mm2\n    limit: {max: 0.6}\n"
    new: "    unit: um2\n    limit: {max: 0.6}\n"
