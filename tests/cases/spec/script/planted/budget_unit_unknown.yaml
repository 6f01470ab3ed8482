# Deliberate fault planted in a copy of the test fragment tcell.yaml: a cell budget in a unit outside the list.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'budgets.err_3sig.unit: ''mV'' not one of'
edits:
- old: 'err_3sig: {value: 4e-3, unit: V,'
  new: 'err_3sig: {value: 4e-3, unit: mV,'
