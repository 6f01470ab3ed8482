# Deliberately wrong met record: row 2 recorded as met with a figure below its limit.
met:
  - row: 2
    figure: 0.84
    unit: "1"
    run: {command: "x", commit: "y"}
out_of_reach: []
