rf_sp: two-port of the whole IP at the top code
.include design/lines.spice
.include design/pa_cell.spice
.include design/omatch.spice
.include design/squall_analog.spice

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 20u
vtgtref tgtref 0 0.9
vtgt tgt_src 0 1.2
rtgt tgt_src tgt 1k

* logic levels: top code, comparator idle
von en_on 0 {vdd}
voff clk_off 0 0

* 50 ohm ports; each run drives one of them
vport1 src1 0 dc 0 ac 1
rport1 src1 rfin 50
vport2 src2 0 dc 0 ac 0
rport2 src2 rfout 50

xdut rfin rfout iref tgt tgtref
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ clk_off cmp vdd 0 0 squall_analog

.control
set num_threads=1
set filetype=binary
save v(rfin) v(rfout) v(src1) v(src2)
ac dec 40 100meg 20g
write rf_sp_port1.raw v(rfin) v(rfout)
alter vport1 ac = 0
alter vport2 ac = 1
ac dec 40 100meg 20g
write rf_sp_port2.raw v(rfin) v(rfout)
.endc
.end
