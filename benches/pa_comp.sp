pa_comp: stepped input at the top code, comparator idle
.include design/lines.spice
.include design/pa_cell.spice
.include design/omatch.spice
.include design/squall_analog.spice
.include benches/pa_comp_input.spice

* supply and references
vdd vdd 0 {vdd}
iref vdd iref 20u
vtgtref tgtref 0 0.9
vtgt tgt_src 0 1.2
rtgt tgt_src tgt 1k

* logic levels: top code, comparator clock held low as after a search
von en_on 0 {vdd}
voff clk_off 0 0

* 50 ohm port driven by the stepped envelope, 50 ohm load
bsrc src 0 v = v(env) * sin(2 * 3.14159265358979 * 2.4e9 * time)
rsrc src rfin 50
rload rfout 0 50

xdut rfin rfout iref tgt tgtref
+ en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on en_on
+ clk_off cmp vdd 0 0 squall_analog

.control
set num_threads=1
set filetype=binary
tran 10p 156n 8n
write pa_comp.raw
.endc
.end
