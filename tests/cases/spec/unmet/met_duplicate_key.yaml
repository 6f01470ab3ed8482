# Deliberately wrong met record: a duplicate key.
met:
  - row: 2
    figure: 0.87
    figure: 0.80
    unit: "1"
    run: {command: "x", commit: "y"}
out_of_reach: []
