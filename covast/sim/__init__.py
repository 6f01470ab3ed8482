"""Simulation side of the sign-off spine: schematic generation and netlisting
(netlist), the bench runner (run) and the independent figure computation (measure)."""
