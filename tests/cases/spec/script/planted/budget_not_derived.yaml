# Deliberate fault planted in a copy of the test fragment tcell.yaml: a cell budget written as a limit.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'budgets.err_3sig.derived: a cell''s budget is a derived design budget \(derived: true\)'
edits:
- old: 'err_3sig: {value: 4e-3, unit: V, derived: true,'
  new: 'err_3sig: {value: 4e-3, unit: V, derived: false,'
