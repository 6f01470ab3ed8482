# Synthetic met record for the release tests: rows 1-5 met, row 6 out of reach with 3 attempts.
met:
  - row: 1
    figure: 1.2
    unit: V
    run: {command: "synthetic", commit: "abc"}
  - row: 2
    figure: 0.86
    unit: "1"
    run: {command: "synthetic", commit: "abc"}
  - row: 3
    figure: 0.6
    unit: "1"
    run: {command: "synthetic", commit: "abc"}
  - row: 4
    figure: 20e-6
    unit: A
    run: {command: "synthetic", commit: "abc"}
  - row: 5
    figure: 20e-3
    unit: V
    run: {command: "synthetic", commit: "abc"}
out_of_reach:
  - row: 6
    analysis: "synthetic analysis for the test"
    attempts:
      - {figure: 0.70, run: {command: "synthetic attempt 1", commit: "abc"}}
      - {figure: 0.75, run: {command: "synthetic attempt 2", commit: "abc"}}
      - {figure: 0.80, run: {command: "synthetic attempt 3", commit: "abc"}}
