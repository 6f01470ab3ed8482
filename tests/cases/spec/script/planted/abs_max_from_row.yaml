# Deliberate fault planted in a copy of the test fragment tcell.yaml: an abs_max check from a binding row.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.err_share: an abs_max check takes its limit from a budget'
edits:
- old: '{name: err_share, kind: abs_max, figure: err_3sig, limit_from: {cell_budget: err_3sig}'
  new: '{name: err_share, kind: abs_max, figure: err_3sig, limit_from: {row: 5}'
