# Deliberate fault planted in a copy of the test fragment tcell.yaml: a run-table column of a figure the bench does not declare.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'run_table\[1\].figure: ''delay_ns'' is not one of the bench''s reported figures'
edits:
- old: '{figure: delay, heading:'
  new: '{figure: delay_ns, heading:'
