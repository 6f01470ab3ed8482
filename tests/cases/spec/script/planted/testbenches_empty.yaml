# Deliberate fault planted in a copy of the test fragment tcell.yaml: no testbench.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'bench.testbenches: empty list'
edits:
- old: '[tcell_tb.sch, tcell_mc_tb.sch]'
  new: '[]'
