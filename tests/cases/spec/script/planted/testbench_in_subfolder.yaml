# Deliberate fault planted in a copy of the test fragment tcell.yaml: a testbench in a subfolder.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: must be a file name in the bench folder
edits:
- old: '[tcell_tb.sch, tcell_mc_tb.sch]'
  new: '[sub/tcell_tb.sch, tcell_mc_tb.sch]'
