# Deliberate fault planted in a copy of the test fragment tcell.yaml: a bench module outside covast.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: '''benches.tcell'' is not a module under covast'
edits:
- old: '    module: covast.benches.tcell

    '
  new: '    module: benches.tcell

    '
