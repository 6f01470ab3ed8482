# Deliberate fault planted in a copy of the specification: an item status outside the allowed set.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "item m1.gearbox.status: 'done' not one of"
edits:
  - old: "    quote: \"a gearbox converter with ideal ratios of 1/2, 2/3 and 3/4\"\n    status: not_built\n"
    new: "    quote: \"a gearbox converter with ideal ratios of 1/2, 2/3 and 3/4\"\n    status: done\n"
