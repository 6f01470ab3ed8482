# Deliberate fault planted in a copy of the test fragment tcell.yaml: a figure without its what.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'figures\[2\]: missing key ''what'''
edits:
- old: '{name: delay, unit: s, what: "decision time"}'
  new: '{name: delay, unit: s}'
