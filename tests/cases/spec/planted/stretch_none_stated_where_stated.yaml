# Deliberate fault planted in a copy of the specification: the sensor row marked none_stated though its words state 2 C.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "state a limit; none_stated is wrong here"
edits:
  - old: "    limit: {min: -2, max: 2}\n"
    new: "    limit: none_stated\n    limit_reason: \"wrong on purpose\"\n"
