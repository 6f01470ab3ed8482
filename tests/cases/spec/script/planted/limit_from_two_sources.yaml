# Deliberate fault planted in a copy of the test fragment tcell.yaml: a limit from a row and a budget at once.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget.limit_from: give exactly one of row, budget or cell_budget'
edits:
- old: 'limit_from: {cell_budget: delay_max}'
  new: 'limit_from: {cell_budget: delay_max, row: 5}'
