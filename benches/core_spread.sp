core_spread: fundamental drain current of each segment at the nominal drive, top code
.include design/lines.spice
.include design/pa_cell.spice
.include design/omatch.spice
.include design/squall_analog.spice

.options klu trtol=20

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 20u
vtgtref tgtref 0 0.9
vtgt tgt_src 0 1.2
rtgt tgt_src tgt 1k

* logic levels: top code, comparator idle
von en_on 0 {vdd}
voff clk_off 0 0

* 50 ohm port at the nominal drive (-9.4 dBm available, the input P1dB at tt), 50 ohm load
vsrc src 0 sin(0 0.214304 2.4g)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout iref tgt tgtref
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ clk_off cmp vdd 0 0 squall_analog

* the segments' gate bias follows the drive within about 100 ns at ss_hot, so the currents are
* taken over the last 20 ns of 160 ns
.control
set num_threads=1
set filetype=binary
save i(l.xdut.xpa.xdt1.l1) i(l.xdut.xpa.xdt2.l1) i(l.xdut.xpa.xdt3.l1) i(l.xdut.xpa.xdt4.l1) i(l.xdut.xpa.xdt5.l1) i(l.xdut.xpa.xdt6.l1) i(l.xdut.xpa.xdt7.l1) i(l.xdut.xpa.xdt8.l1) i(l.xdut.xpa.xdt9.l1) i(l.xdut.xpa.xdt10.l1) i(l.xdut.xpa.xdt11.l1) i(l.xdut.xpa.xdt12.l1) i(l.xdut.xpa.xdt13.l1) i(l.xdut.xpa.xdt14.l1) i(l.xdut.xpa.xdt15.l1) i(l.xdut.xpa.xdt16.l1)
tran 10p 160n
write core_spread.raw
.endc
.end
