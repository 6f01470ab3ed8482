# Deliberate fault planted in a copy of the specification: a misspelt statistic key in row 5 (the kind of key that was once silently ignored, so a 3-sigma limit was never gated).
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding\\[4\\]: unknown key 'measurement'"
edits:
  - old: "    limit: {max: 25e-3}\n"
    new: "    limit: {max: 25e-3}\n    measurement: std3n-above\n"
