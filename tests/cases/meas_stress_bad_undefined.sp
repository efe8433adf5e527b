* undefined subcircuit case for tests/test_meas_stress.py
xdut in out core
.subckt core a b
x1 a b missing_cell
.ends
.end
