# Deliberate fault planted in a copy of the test fragment tcell.yaml: a bench folder outside the repository.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'bench.folder: ''/tmp/benches/tcell'' must be a path inside the repository'
edits:
- old: '    folder: benches/tcell

    '
  new: '    folder: /tmp/benches/tcell

    '
