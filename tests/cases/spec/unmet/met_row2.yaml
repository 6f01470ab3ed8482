# Synthetic met record for the tests: row 2 recorded as met at 0.87.
met:
  - row: 2
    figure: 0.87
    unit: "1"
    run: {command: "make -C benches/converter eff (synthetic)", commit: "89abcdef0123456789abcdef0123456789abcdef"}
out_of_reach: []
