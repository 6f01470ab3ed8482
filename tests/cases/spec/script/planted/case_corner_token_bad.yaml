# Deliberate fault planted in a copy of the test fragment tcell.yaml: a case's corner token that does not parse.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'cases.settle.corners: corner token ''ss_-40'' does not parse'
edits:
- old: 'corners: [ss_m40]'
  new: 'corners: [ss_-40]'
