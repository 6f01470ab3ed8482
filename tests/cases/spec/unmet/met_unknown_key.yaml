# Deliberately wrong met record: an unknown key.
met:
  - row: 2
    figure: 0.87
    unit: "1"
    waived: true
    run: {command: "x", commit: "y"}
out_of_reach: []
