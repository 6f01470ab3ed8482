# Deliberate fault planted in a copy of the test fragment tcell.yaml: a min check from a row that has only a max.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.row5.limit_from.row: row 5 has no min side'
edits:
- old: '{name: row5, kind: max,'
  new: '{name: row5, kind: min,'
