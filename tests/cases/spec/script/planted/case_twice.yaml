# Deliberate fault planted in a copy of the test fragment tcell.yaml: a case given twice.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: case 'decision' given twice
edits:
- old: '{name: settle, corners: [ss_m40]'
  new: '{name: decision, corners: [ss_m40]'
