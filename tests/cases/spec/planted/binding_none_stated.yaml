# Deliberate fault planted in a copy of the specification: a binding row marked none_stated.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 3.limit: a binding row needs a sided limit"
edits:
  - old: "    limit: {min: 0.55}\n"
    new: "    limit: none_stated\n"
