# Deliberate fault planted in a copy of the test fragment tcell.yaml: a figure in volts held to a budget in seconds.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget.figure: ''thr_err'' is in ''V'' but its limit is in ''s'''
edits:
- old: '{name: delay_budget, kind: max, figure: delay,'
  new: '{name: delay_budget, kind: max, figure: thr_err,'
