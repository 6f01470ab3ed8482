# Synthetic met record: row 1 (two-sided, 1.1 to 1.3 V) out of reach with three attempts, the
# best (1.31 V, least margin -0.01 V) between the other two in the list.
met: []
out_of_reach:
  - row: 1
    analysis: "synthetic analysis for the test"
    attempts:
      - {figure: 1.05, run: {command: "synthetic attempt 1", commit: "abc"}}
      - {figure: 1.31, run: {command: "synthetic attempt 2", commit: "abc"}}
      - {figure: 1.34, run: {command: "synthetic attempt 3", commit: "abc"}}
