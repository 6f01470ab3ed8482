# Deliberate fault planted in a copy of the test fragment tcell.yaml: a max check from a row that has only a min.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.row5.limit_from.row: row 2 has no max side'
edits:
- old: 'limit_from: {row: 5}, full_row: true,'
  new: 'limit_from: {row: 2}, full_row: true,'
