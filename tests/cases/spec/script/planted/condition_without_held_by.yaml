# Deliberate fault planted in a copy of the test fragment tcell.yaml: a held condition without held_by.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'conditions.vdd: missing key ''held_by'''
edits:
- old: 'vdd: {value: 1.2, unit: V, held_by: bench}'
  new: 'vdd: {value: 1.2, unit: V}'
