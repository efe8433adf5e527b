* stress case for tests/test_meas_stress.py
.include pdk/models.spice
.include cells.spice
.param vdd=1.8
VDD vdd 0 {vdd}
vin in 0 dc 0.9 sin(0.9 0.5 1e9)
vb vb 0 1.2
ven en 0 0
rl vdd out 100
XDUT in out vb 0 vdd en core
.control
set num_threads=1
tran 10p 2n
write meas_stress.raw
.endc
.end
