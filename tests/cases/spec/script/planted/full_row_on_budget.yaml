# Deliberate fault planted in a copy of the test fragment tcell.yaml: full_row on a check whose limit is a budget.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget.full_row: only a check whose limit is a binding row''s'
edits:
- old: 'limit_from: {cell_budget: delay_max}, gates: true,'
  new: 'limit_from: {cell_budget: delay_max}, full_row: true, gates: true,'
