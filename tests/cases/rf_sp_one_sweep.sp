rf_sp with one of its two AC sweeps, which the wide sweep must refuse
.include design/omatch.spice
vport1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
.control
ac dec 40 100meg 20g
write rf_sp_port1.raw v(rfin)
.endc
.end
