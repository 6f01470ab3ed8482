# Deliberate fault planted in a copy of the test fragment tcell.yaml: bench kind outside periodic and script.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'bench.kind: ''scripted'' not one of periodic, script'
edits:
- old: '    kind: script

    '
  new: '    kind: scripted

    '
