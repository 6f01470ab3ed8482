# Deliberate fault planted in a copy of the test fragment tcell.yaml: a DUT instance name in upper case.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'dut_instance: ''X1'' is not an instance name'
edits:
- old: '    dut_instance: x1

    '
  new: '    dut_instance: X1

    '
