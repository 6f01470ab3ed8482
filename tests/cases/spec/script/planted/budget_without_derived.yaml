# Deliberate fault planted in a copy of the test fragment tcell.yaml: a cell budget without derived.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'budgets.err_3sig: missing key ''derived'''
edits:
- old: 'err_3sig: {value: 4e-3, unit: V, derived: true,'
  new: 'err_3sig: {value: 4e-3, unit: V,'
