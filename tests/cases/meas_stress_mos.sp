* mos line case for tests/test_meas_stress.py
.global vglob
xdut in out core
m9 out in gnd 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
.subckt core a b
M1 b a n1 0 SKY130_FD_PR__NFET_01V8 w=1
M2 n1 vglob 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1
.ends
.end
