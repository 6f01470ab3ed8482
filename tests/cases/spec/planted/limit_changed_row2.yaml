# Deliberate fault planted in a copy of the specification: row 2's limit lowered to 80 % while its words stay.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 2.limit: limit \\{'min': 0.8\\} 1 does not match the statement's words"
edits:
  - old: "    limit: {min: 0.85}\n"
    new: "    limit: {min: 0.80}\n"
