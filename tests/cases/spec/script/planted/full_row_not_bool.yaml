# Deliberate fault planted in a copy of the test fragment tcell.yaml: full_row that is not true or false.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.row5.full_row: expected true or false'
edits:
- old: 'full_row: true,'
  new: 'full_row: yes_please,'
