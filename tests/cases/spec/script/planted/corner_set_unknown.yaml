# Deliberate fault planted in a copy of the test fragment tcell.yaml: a cell corner set the corners section does not hold.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'corners: unknown corner set ''ci_shortest'''
edits:
- old: '  corners: ci_short

    '
  new: '  corners: ci_shortest

    '
