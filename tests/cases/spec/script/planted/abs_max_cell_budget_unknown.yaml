# Deliberate fault planted in a copy of the test fragment tcell.yaml: an abs_max check on an unknown cell budget.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.err_share.limit_from.cell_budget: ''err_1sig'' is not one of this cell''s budgets'
edits:
- old: '{name: err_share, kind: abs_max, figure: err_3sig, limit_from: {cell_budget: err_3sig}'
  new: '{name: err_share, kind: abs_max, figure: err_3sig, limit_from: {cell_budget: err_1sig}'
