* unterminated subcircuit case for tests/test_meas_stress.py
xdut in out core
.subckt core a b
XM1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1
.end
