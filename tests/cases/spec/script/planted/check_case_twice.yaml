# Deliberate fault planted in a copy of the test fragment tcell.yaml: a check's case listed twice.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'checks.delay_budget.cases: a case is listed twice'
edits:
- old: 'cases: [decision, settle], note: "derived budget"}'
  new: 'cases: [decision, decision], note: "derived budget"}'
