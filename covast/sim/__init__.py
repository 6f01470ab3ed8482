"""Simulation side of the sign-off spine: netlisting of a cell's drawn schematic (netlist), the
bench runner on its xschem testbench (run) and the Python recomputation of every figure the
bench's ngspice `meas` lines print, from the same run's waveforms (measure). The independent
simulation of each figure is a separate model per cell (covast/independent.py)."""
