# Deliberate fault planted in a copy of the specification: the ladder's bench without its kind.
expect: "cells.ladder21.bench.kind: None not one of periodic, script"
edits:
  - old: "      kind: periodic\n"
    new: ""
