# Deliberate fault planted in a copy of the test fragment tcell.yaml: a check on a cell budget the cell does not hold.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget.limit_from.cell_budget: ''delay_min'' is not one of this cell''s budgets'
edits:
- old: 'limit_from: {cell_budget: delay_max}'
  new: 'limit_from: {cell_budget: delay_min}'
