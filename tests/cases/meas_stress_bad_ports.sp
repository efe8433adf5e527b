* port count case for tests/test_meas_stress.py
xdut in out 0 core
.subckt core a b
XM1 b a 0 0 sky130_fd_pr__nfet_01v8 w=1
.ends
.end
