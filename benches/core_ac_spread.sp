pa_core segment spread: small-signal drain current of each segment at one bias
.include design/lines.spice

* every gate at one bias and one small-signal drive; cascode gates and drains at the supply, as in the power cell;
* sources on the drawn return strap, a pin at each end
vgate gate 0 dc 0.55 ac 1
vcas vcas 0 {vdd}
vd1 d1 0 {vdd}
vd2 d2 0 {vdd}
vd3 d3 0 {vdd}
vd4 d4 0 {vdd}
vd5 d5 0 {vdd}
vd6 d6 0 {vdd}
vd7 d7 0 {vdd}
vd8 d8 0 {vdd}
vd9 d9 0 {vdd}
vd10 d10 0 {vdd}
vd11 d11 0 {vdd}
vd12 d12 0 {vdd}
vd13 d13 0 {vdd}
vd14 d14 0 {vdd}
vd15 d15 0 {vdd}
vd16 d16 0 {vdd}

xcore gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate gate
+ d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16
+ s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 vcas 0 pa_core

xst1 s1 r1 source_tap
xst2 s2 r2 source_tap
xst3 s3 r3 source_tap
xst4 s4 r4 source_tap
xst5 s5 r5 source_tap
xst6 s6 r6 source_tap
xst7 s7 r7 source_tap
xst8 s8 r8 source_tap
xst9 s9 r9 source_tap
xst10 s10 r10 source_tap
xst11 s11 r11 source_tap
xst12 s12 r12 source_tap
xst13 s13 r13 source_tap
xst14 s14 r14 source_tap
xst15 s15 r15 source_tap
xst16 s16 r16 source_tap
xre1 r1 0 0 return_end
xrd1 r1 r2 0 return_dist
xrd2 r2 r3 0 return_dist
xrd3 r3 r4 0 return_dist
xrd4 r4 r5 0 return_dist
xrd5 r5 r6 0 return_dist
xrd6 r6 r7 0 return_dist
xrd7 r7 r8 0 return_dist
xrd8 r8 r9 0 return_dist
xrd9 r9 r10 0 return_dist
xrd10 r10 r11 0 return_dist
xrd11 r11 r12 0 return_dist
xrd12 r12 r13 0 return_dist
xrd13 r13 r14 0 return_dist
xrd14 r14 r15 0 return_dist
xrd15 r15 r16 0 return_dist
xre16 r16 0 0 return_end

.control
set num_threads=1
ac lin 1 2.4g 2.4g
let i1 = mag(i(vd1))
let i2 = mag(i(vd2))
let i3 = mag(i(vd3))
let i4 = mag(i(vd4))
let i5 = mag(i(vd5))
let i6 = mag(i(vd6))
let i7 = mag(i(vd7))
let i8 = mag(i(vd8))
let i9 = mag(i(vd9))
let i10 = mag(i(vd10))
let i11 = mag(i(vd11))
let i12 = mag(i(vd12))
let i13 = mag(i(vd13))
let i14 = mag(i(vd14))
let i15 = mag(i(vd15))
let i16 = mag(i(vd16))
compose currents values $&i1 $&i2 $&i3 $&i4 $&i5 $&i6 $&i7 $&i8 $&i9 $&i10 $&i11 $&i12 $&i13 $&i14 $&i15 $&i16
let average = mean(currents)
let spread = vecmax(abs(currents - average)) / average * 100
let average_ma = average * 1000
echo ac_current_ma = $&average_ma
echo spread_pct = $&spread
.endc
.end
