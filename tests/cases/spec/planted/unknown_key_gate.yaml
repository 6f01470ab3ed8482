# Deliberate fault planted in a copy of the specification: an unknown key in a sign-off gate.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "gates\\[0\\]: unknown key 'waived'"
edits:
  - old: "        details_zero: [magic_full_count, klayout_mr_count, project_fe_count]\n"
    new: "        details_zero: [magic_full_count, klayout_mr_count, project_fe_count]\n        waived: true\n"
