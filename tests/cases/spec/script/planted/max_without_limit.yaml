# Deliberate fault planted in a copy of the test fragment tcell.yaml: a max check without limit_from.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget: a max check needs limit_from'
edits:
- old: '{name: delay_budget, kind: max, figure: delay, limit_from: {cell_budget: delay_max},'
  new: '{name: delay_budget, kind: max, figure: delay,'
