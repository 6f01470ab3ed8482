# Deliberate fault planted in a copy of the test fragment tcell.yaml: a Monte Carlo entry the corners section does not hold.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'monte_carlo: ''mc_ff_27'' is not a Monte Carlo entry'
edits:
- old: '  monte_carlo: mc_tt_27

    '
  new: '  monte_carlo: mc_ff_27

    '
