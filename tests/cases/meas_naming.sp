* raw file naming case for tests/test_meas_rawfile.py
.subckt filter a b vss
r1 a net1 1k
c1 net1 vss 1p
vsense net1 b dc 0
r2 b vss 1k
.ends
.subckt outer in out VSS
x1 in out VSS filter
.ends
VDD vdd 0 dc 1.8
vin in 0 dc 0.5 ac 1 sin(0.5 0.2 1e9)
rsrc vdd OUT 1k
xdut in out gnd outer
.control
set num_threads=1
tran 10p 2n
set filetype=binary
write meas_naming_tran_binary.raw
set filetype=ascii
write meas_naming_tran_ascii.raw
ac lin 3 1e8 3e8
set filetype=binary
write meas_naming_ac_binary.raw
set filetype=ascii
write meas_naming_ac_ascii.raw
set filetype=binary
write meas_naming_two_plots.raw tran1.v(out) ac1.v(out)
.endc
.end
