# Deliberate fault planted in a copy of the test fragment tcell.yaml: a condition read from outside the repository.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'conditions.t_en.from: ''/tmp/sizing.json'' must be a path inside the repository'
edits:
- old: '{from: cells/tcell/sizing.json,'
  new: '{from: /tmp/sizing.json,'
