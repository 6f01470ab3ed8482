# Deliberate fault planted in a copy of the test fragment tcell.yaml: a Monte Carlo case in a cell that names no Monte Carlo entry.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'cases.err_mc.corners: monte_carlo, but the cell names no monte_carlo entry'
edits:
- old: '  monte_carlo: mc_tt_27

    '
  new: ''
