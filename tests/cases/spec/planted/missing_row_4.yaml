# Deliberate fault planted in a copy of the specification: binding row 4 deleted.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "binding row 4 is missing"
edits:
  - old: "  - id: 4\n    text: \"Controller current drawn from Vin is at most 30 uA on average.\"\n    quantity: controller_current_avg\n    unit: A\n    limit: {max: 30e-6}\n    conditions:\n      loads: two_200uA\n      vin_ramp: {from: 3.0, to: 1.3}\n      statistic: \"average controller current drawn from Vin over the discharge ramp\"\n    measured_by: bench.discharge_ramp\n"
    new: ""
