# Deliberate fault planted in a copy of the specification: the memory item's reason removed.
# The test applies each edit (old -> new, old found exactly once) to a copy of
# spec/covast.yaml and expects the loader to stop with a message matching expect.
expect: "item test.memory_pattern: status not_applicable needs a reason"
edits:
  - old: "    reason: \"This design has no memory array: the converter, its controller, the FSM and the sensor neighbour hold no memory, so there is nothing for a write-and-read pattern test to exercise.\"\n"
    new: ""
