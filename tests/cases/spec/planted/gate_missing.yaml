# Deliberate fault planted in a copy of the specification: the ring gate removed from the cell.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "sign-off gate 'ring' is missing"
edits:
  - old: "      - id: ring\n        report: signoff/ring.json\n        what: \"guard-ring presence check of the layout\"\n"
    new: ""
