# Deliberate fault planted in a copy of the specification: ripple's limit_reason removed.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "stretch row output_ripple.limit_reason \\(required"
edits:
  - old: "    limit_reason: \"The statement of work lists output ripple as a stretch row"
    new: "    note: \"The statement of work lists output ripple as a stretch row"
