# Deliberate fault planted in a copy of the test fragment tcell.yaml: a testbench that is not an xschem schematic.
# tests/test_spec.py applies each edit (old found exactly once) and expects the loader to stop
# with a message matching expect.
expect: '''tcell_tb.spice'' is not an xschem schematic'
edits:
- old: '[tcell_tb.sch, tcell_mc_tb.sch]'
  new: '[tcell_tb.spice, tcell_mc_tb.sch]'
