# Deliberate fault planted in a copy of the test fragment tcell.yaml: a figure declared twice.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: '''err_3sig'' declared twice'
edits:
- old: '{name: thr_err, unit: V,'
  new: '{name: err_3sig, unit: V,'
