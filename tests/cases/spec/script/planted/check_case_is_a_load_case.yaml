# Deliberate fault planted in a copy of the test fragment tcell.yaml: a check on a load case of the periodic bench.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget.cases: ''imb_0'' is not one of the cell''s bench cases'
edits:
- old: 'cases: [decision, settle], note: "derived budget"}'
  new: 'cases: [decision, imb_0], note: "derived budget"}'
