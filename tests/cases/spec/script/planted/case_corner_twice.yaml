# Deliberate fault planted in a copy of the test fragment tcell.yaml: a case's corner listed twice.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'cases.settle.corners: a corner is listed twice'
edits:
- old: 'corners: [ss_m40]'
  new: 'corners: [ss_m40, ss_m40]'
