# Deliberate fault planted in a copy of the test fragment tcell.yaml: a port in a domain outside the four.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'ports\[0\].domain: ''storage'' not one of stack, upper, lower, input'
edits:
- old: '{name: VIN, domain: input,'
  new: '{name: VIN, domain: storage,'
