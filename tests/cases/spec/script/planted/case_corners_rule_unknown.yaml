# Deliberate fault planted in a copy of the test fragment tcell.yaml: a case's corners rule that is none of the three.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'cases.decision.corners: ''every'' is not all, monte_carlo or a list of corner tokens'
edits:
- old: '{name: decision, corners: all,'
  new: '{name: decision, corners: every,'
