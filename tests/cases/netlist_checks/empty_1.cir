* empty_1: written by tests/cases/netlist_checks.py, no subcircuit
