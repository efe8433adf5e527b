seg_sw tap capacitance at 2.4 GHz, segment on and off

* bias and supply
vdd vdd 0 {vdd}
vbpa vbpa 0 0.75
vdrain drain 0 0.9

* one switch enabled and one disabled, each tap at the feed's dc level
vin_on in_on 0 dc 0.3 ac 1
vin_off in_off 0 dc 0.3 ac 1
ven_on en_on 0 {vdd}
ven_off en_off 0 0

xon in_on out_on en_on vbpa vdd 0 seg_sw
xoff in_off out_off en_off vbpa vdd 0 seg_sw

* each gate loaded by one segment's common-source device
xload_on drain out_on 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10
+ ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0
xload_off drain out_off 0 0 sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=10
+ ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0

.control
set num_threads=1
op
let gate_on_v = v(out_on)
let gate_off_v = v(out_off)
ac lin 1 2.4g 2.4g
let omega = 2 * pi * real(frequency)
let c_on = -imag(i(vin_on)) / omega
let c_off = -imag(i(vin_off)) / omega
let c_on_ff = c_on * 1e15
let c_off_ff = c_off * 1e15
* both states must present a capacitance, or the difference means nothing
if c_on_ff > 1 & c_off_ff > 1
  let cap_diff_pct = 100 * abs(c_on - c_off) / c_on
  echo c_on_ff = $&c_on_ff
  echo c_off_ff = $&c_off_ff
  echo cap_diff_pct = $&cap_diff_pct
  echo gate_on_v = $&op1.gate_on_v
  echo gate_off_v = $&op1.gate_off_v
else
  echo seg_sw_cap: no capacitance at the tap, on $&c_on_ff fF and off $&c_off_ff fF
end
.endc
.end
