* small-signal FET two-port case for tests/test_meas_twoport.py
* gm 10 mS, gds 1 mS, Cgs 50 fF, Cgd 0, Rg 20 ohm
vport1 gate 0 dc 0 ac 1
rg gate gi 20
cgs gi 0 50f
gm drain 0 gi 0 10m
rds drain 0 1k
vport2 drain 0 dc 0 ac 0
.control
set num_threads=1
set filetype=binary
ac dec 10 1e8 1e11
write meas_fet_port1.raw i(vport1) i(vport2)
alter vport1 acmag = 0
alter vport2 acmag = 1
ac dec 10 1e8 1e11
write meas_fet_port2.raw i(vport1) i(vport2)
.endc
.end
