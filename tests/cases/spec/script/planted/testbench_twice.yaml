# Deliberate fault planted in a copy of the test fragment tcell.yaml: a testbench listed twice.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: a testbench is listed twice
edits:
- old: '[tcell_tb.sch, tcell_mc_tb.sch]'
  new: '[tcell_tb.sch, tcell_tb.sch]'
