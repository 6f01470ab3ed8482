# Deliberate fault planted in a copy of the test fragment tcell.yaml: a periodic key in a script bench.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'bench: unknown key ''timing'''
edits:
- old: '    dut_instance: x1

    '
  new: "    dut_instance: x1\n    timing: {n_win: 3}\n"
