# Deliberate fault planted in a copy of the specification: a stretch row made to gate.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "stretch row output_ripple.gates: a stretch row gates nothing"
edits:
  - old: "    measured_by: bench.imbalance_sweep\n    gates: false\n  - id: eff_imb30\n"
    new: "    measured_by: bench.imbalance_sweep\n    gates: true\n  - id: eff_imb30\n"
