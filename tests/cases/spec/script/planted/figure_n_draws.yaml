# Deliberate fault planted in a copy of the test fragment tcell.yaml: the draw count declared as a figure.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: n_draws is the draw count
edits:
- old: '{name: thr_err, unit: V,'
  new: '{name: n_draws, unit: ''1'','
