# Deliberate fault planted in a copy of the specification: a corner without its temperature.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "corner token 'ff' does not parse"
edits:
  - old: "ff_m40, ff_125]\n"
    new: "ff_m40, ff]\n"
