* lumped inductor with Q = 10 at 2.4 GHz; the same series resistance drops dc
.subckt ind A B l=1n
L1 A N {l}
R1 N B {2*3.14159265*2.4e9*l/10}
.ends ind
