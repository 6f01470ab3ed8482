# Deliberate fault planted in a copy of the test fragment tcell.yaml: a Monte Carlo entry no case runs.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'monte_carlo: no case of the bench runs it'
edits:
- old: '{name: err_mc, corners: monte_carlo,'
  new: '{name: err_mc, corners: all,'
