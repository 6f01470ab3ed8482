# Deliberate fault planted in a copy of the test fragment tcell.yaml: a report that gates.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: a report check gates nothing
edits:
- old: 'worst: max, cases: [decision, settle], gates: false,'
  new: 'worst: max, cases: [decision, settle], gates: true,'
