# Deliberate fault planted in a copy of the specification: an unknown key in a cell check.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "checks\\[1\\]: unknown key 'maximum'"
edits:
  - old: "        figure: dev_mid\n"
    new: "        figure: dev_mid\n        maximum: 0\n"
