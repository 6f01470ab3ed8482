# Synthetic met record for the tests: row 4 (a max limit) recorded as met at 25 uA.
met:
  - row: 4
    figure: 25e-6
    unit: A
    run: {command: "make -C benches/converter ramp (synthetic)", commit: "89abcdef0123456789abcdef0123456789abcdef"}
out_of_reach: []
