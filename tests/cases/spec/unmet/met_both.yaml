# Deliberately wrong met record: one row both met and out of reach.
met:
  - row: 6
    figure: 0.5
    unit: mm2
    run: {command: "x", commit: "y"}
out_of_reach:
  - row: 6
    analysis: "synthetic"
    attempts: []
