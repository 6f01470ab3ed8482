# Deliberate fault planted in a copy of the test fragment tcell.yaml: a check kind outside the five.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget.kind: ''most'' not one of window, abs_max, max, min, report'
edits:
- old: '{name: delay_budget, kind: max,'
  new: '{name: delay_budget, kind: most,'
