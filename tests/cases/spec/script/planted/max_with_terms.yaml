# Deliberate fault planted in a copy of the test fragment tcell.yaml: a window's terms in a max check.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget: key ''terms'' does not belong to a max check'
edits:
- old: '{name: delay_budget, kind: max, figure: delay,'
  new: '{name: delay_budget, kind: max, figure: delay, terms: [],'
