# Deliberate fault planted in a copy of the test fragment tcell.yaml: results written where the flow does not read.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'bench.results: .* is not ''build/tcell/\{view\}/results.json'''
edits:
- old: '    results: "build/tcell/{view}/results.json"

    '
  new: '    results: "build/tcell/results_{view}.json"

    '
