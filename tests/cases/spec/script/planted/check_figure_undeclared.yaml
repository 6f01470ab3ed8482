# Deliberate fault planted in a copy of the test fragment tcell.yaml: a check on a figure the bench does not declare.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget.figure: ''delay_ns'' is not a figure of the bench'
edits:
- old: '{name: delay_budget, kind: max, figure: delay,'
  new: '{name: delay_budget, kind: max, figure: delay_ns,'
