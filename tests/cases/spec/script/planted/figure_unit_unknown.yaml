# Deliberate fault planted in a copy of the test fragment tcell.yaml: a figure in a unit outside the list.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'figures.err_3sig.unit: ''mV'' not one of'
edits:
- old: '{name: err_3sig, unit: V,'
  new: '{name: err_3sig, unit: mV,'
