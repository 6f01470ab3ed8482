# Deliberate fault planted in a copy of the specification: a cell fault status outside the allowed set.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "fault ladder_spacing_cut.status: 'waived' not one of"
edits:
  - old: "        covers: ci_fault.spacing_cut\n        status: built\n"
    new: "        covers: ci_fault.spacing_cut\n        status: waived\n"
