# Deliberate fault planted in a copy of the test fragment tcell.yaml: the bench module left out.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'bench: missing key ''module'''
edits:
- old: '    module: covast.benches.tcell

    '
  new: ''
