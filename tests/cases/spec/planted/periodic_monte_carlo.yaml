# Deliberate fault planted in a copy of the specification: a Monte Carlo entry named on the
# periodic bench, which runs none.
expect: "cells.ladder21.monte_carlo: a periodic bench runs no Monte Carlo"
edits:
  - old: "    corners: ci\n    views: [sch, pex]\n"
    new: "    corners: ci\n    monte_carlo: mc_tt_27\n    views: [sch, pex]\n"
