# Deliberate fault planted in a copy of the specification: a trailing space in row 6's text.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 6: text differs from the statement's"
edits:
  - old: "flying capacitors included.\""
    new: "flying capacitors included. \""
