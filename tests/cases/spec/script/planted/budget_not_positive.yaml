# Deliberate fault planted in a copy of the test fragment tcell.yaml: a cell budget of zero.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'budgets.err_3sig.value: must be positive'
edits:
- old: 'err_3sig: {value: 4e-3, unit: V,'
  new: 'err_3sig: {value: 0, unit: V,'
