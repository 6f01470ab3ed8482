# Deliberate fault planted in a copy of the test fragment tcell.yaml: a testbench outside the bench folder.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: 'bench.testbenches: ''../tcell_tb.sch'' must be a path inside the repository'
edits:
- old: '[tcell_tb.sch, tcell_mc_tb.sch]'
  new: '[../tcell_tb.sch, tcell_mc_tb.sch]'
