# Deliberate fault planted in a copy of the specification: an unknown key in a budget share.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "shares.regulation: unknown key 'spec_limit'"
edits:
  - old: "      what: \"regulation error between the controller's bounds\"\n"
    new: "      what: \"regulation error between the controller's bounds\"\n      spec_limit: true\n"
