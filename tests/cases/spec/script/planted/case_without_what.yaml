# Deliberate fault planted in a copy of the test fragment tcell.yaml: a case without its what.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'cases\[2\]: missing key ''what'''
edits:
- old: ', what: "settling at the slow cold corner"}'
  new: '}'
