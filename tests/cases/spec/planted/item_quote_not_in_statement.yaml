# Deliberate fault planted in a copy of the specification: an item quote that the statement does not hold.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "is not in the statement of work"
edits:
  - old: "    quote: \"a full discharge ramp\"\n"
    new: "    quote: \"a full discharge ramp from 3.3 V\"\n"
