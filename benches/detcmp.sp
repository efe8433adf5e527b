* det and cmp trip test, 1 dB either side of one target

* supplies and references
vdet vdd_det 0 {vdd}
vcmp vdd_cmp 0 {vdd}
vlog vdd_log 0 {vdd}
vref tgtref 0 0.9
vtgt tgt_src 0 1.2
rtgt tgt_src tgt 1k

* rf port, 50 ohm source into 50 ohm, 2 dB lower from 320 ns
vabove amp_above 0 0.6
vbelow amp_below 0 0.5
vsel sel 0 pwl(0 0 320n 0 320.2n 1)
brf rf_src 0 v = (v(amp_above)*(1 - v(sel)) + v(amp_below)*v(sel)) * sin(2*3.141592653589793*2.4e9*time)
rsrc rf_src rfout 50
rterm rfout 0 50

* strobe through the logic's buffer, 40 ns high per decision
vclk clk_src 0 pulse(0 {vdd} 40n 200p 200p 39.8n 80n)
xclkbuf clk_src 0 0 vdd_log vdd_log clk sky130_fd_sc_hd__buf_2

xdet rfout tgt tgtref detp detn vdd_det 0 det
xcmp detp detn clk cmp vdd_cmp 0 cmp
xload cmp 0 0 vdd_log vdd_log cmp_buf sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save rfout vdd_cmp xdet.tap tgt detp detn cmp clk xdet.ln xdet.lp vdet#branch vcmp#branch
let ptarget_dbm = 7
let fr = 2.4e9
let vrms_target = sqrt(50 * 1e-3 * 10^(ptarget_dbm/10))

* run 1: tap ratio, port gain and the tgt source drop at the target level
let amp_first = 2*sqrt(2)*vrms_target
let tgt_first = 0.9 + 2*0.35*vrms_target
alter vabove dc = $&amp_first
alter vbelow dc = $&amp_first
alter vtgt dc = $&tgt_first
tran 4p 30n 0 4p
let cw = cos(2*pi*fr*time)
let sw = sin(2*pi*fr*time)
let rf_c = v(rfout)*cw
let rf_s = v(rfout)*sw
let tap_c = v(xdet.tap)*cw
let tap_s = v(xdet.tap)*sw
meas tran k1_rfc integ rf_c from=20n to=30n
meas tran k1_rfs integ rf_s from=20n to=30n
meas tran k1_tapc integ tap_c from=20n to=30n
meas tran k1_taps integ tap_s from=20n to=30n
meas tran k1_tgt avg v(tgt) from=20n to=30n
let amp_rf1 = 2/10n*sqrt(k1_rfc^2 + k1_rfs^2)
let amp_tap1 = 2/10n*sqrt(k1_tapc^2 + k1_taps^2)
let k_run1 = amp_tap1/amp_rf1
let port_gain = amp_rf1/(2*sqrt(2)*vrms_target)
let tgt_gain = (k1_tgt - 0.9)/(2*0.35*vrms_target)
let tgt_pin = 0.9 + 2*k_run1*vrms_target
let tgt_source = 0.9 + 2*k_run1*vrms_target/tgt_gain
let amp_hi = sqrt(2)*vrms_target*10^(0.05)/port_gain
let amp_lo = sqrt(2)*vrms_target*10^(-0.05)/port_gain
echo "run 1: k_tap $&k_run1, port gain $&port_gain, tgt pin $&tgt_pin, source $&tgt_source"

* run 2: 1 dB above until 320 ns, then 1 dB below, four strobes each
alter vabove dc = $&amp_hi
alter vbelow dc = $&amp_lo
alter vtgt dc = $&tgt_source
let keep_fr = fr
let keep_k = k_run1
tran 4p 650n 0 4p
let fr = tran1.keep_fr
let k_run1 = tran1.keep_k
let cw = cos(2*pi*fr*time)
let sw = sin(2*pi*fr*time)
let rf_c = v(rfout)*cw
let rf_s = v(rfout)*sw
let tap_c = v(xdet.tap)*cw
let tap_s = v(xdet.tap)*sw
let diff = v(detp) - v(detn)
let cm = (v(detp) + v(detn))/2

* levels at rfout and the tap ratio
meas tran a_rfc integ rf_c from=290n to=300n
meas tran a_rfs integ rf_s from=290n to=300n
meas tran a_tapc integ tap_c from=290n to=300n
meas tran a_taps integ tap_s from=290n to=300n
meas tran b_rfc integ rf_c from=610n to=620n
meas tran b_rfs integ rf_s from=610n to=620n
meas tran tgt_run2 avg v(tgt) from=290n to=300n
let amp_above = 2/10n*sqrt(a_rfc^2 + a_rfs^2)
let amp_below = 2/10n*sqrt(b_rfc^2 + b_rfs^2)
let k_tap = 2/10n*sqrt(a_tapc^2 + a_taps^2)/amp_above
let p_target_dbm = 10*log10(((tgt_run2 - 0.9)/(2*k_tap))^2/50/1e-3)
let p_above_db = 10*log10(amp_above^2/2/50/1e-3) - p_target_dbm
let p_below_db = 10*log10(amp_below^2/2/50/1e-3) - p_target_dbm

* settled detector output before the last strobe of each level
meas tran diff_above avg diff from=270n to=280n
meas tran diff_below avg diff from=590n to=600n
meas tran pp_above pp diff from=270n to=280n
meas tran pp_below pp diff from=590n to=600n
meas tran cm_above avg cm from=270n to=280n
meas tran cm_below avg cm from=590n to=600n
let slope_mv_db = 1000*(diff_above - diff_below)/(p_above_db - p_below_db)
let ripple_mv = 1000*max(pp_above, pp_below)
let trip_db = p_below_db - 1000*diff_below/slope_mv_db

meas tran vdd avg v(vdd_cmp) from=0 to=650n

* latch output late in each strobe and held in the low half that follows
meas tran h1 find v(cmp) at=75n
meas tran h2 find v(cmp) at=155n
meas tran h3 find v(cmp) at=235n
meas tran h4 find v(cmp) at=315n
meas tran h5 find v(cmp) at=395n
meas tran h6 find v(cmp) at=475n
meas tran h7 find v(cmp) at=555n
meas tran h8 find v(cmp) at=635n
meas tran q1 find v(cmp) at=118n
meas tran q2 find v(cmp) at=198n
meas tran q3 find v(cmp) at=278n
meas tran q4 find v(cmp) at=358n
meas tran q5 find v(cmp) at=438n
meas tran q6 find v(cmp) at=518n
meas tran q7 find v(cmp) at=598n
meas tran q8 find v(cmp) at=640n
let strobe_end = vector(8)
let held = vector(8)
let strobe_end[0] = h1
let strobe_end[1] = h2
let strobe_end[2] = h3
let strobe_end[3] = h4
let strobe_end[4] = h5
let strobe_end[5] = h6
let strobe_end[6] = h7
let strobe_end[7] = h8
let held[0] = q1
let held[1] = q2
let held[2] = q3
let held[3] = q4
let held[4] = q5
let held[5] = q6
let held[6] = q7
let held[7] = q8
let bits = held gt vdd/2
let bits_end = strobe_end gt vdd/2
let midrail = (held gt 0.1*vdd) and (held lt 0.9*vdd)
let midrail_end = (strobe_end gt 0.1*vdd) and (strobe_end lt 0.9*vdd)
let cmp_above = mean(bits[0,3])
let cmp_below = mean(bits[4,7])

* supply currents over whole clock periods
meas tran idet avg vdet#branch from=200n to=280n
meas tran icmp avg vcmp#branch from=120n to=600n
let det_ua = -1e6*idet
let cmp_uw = -1e6*icmp*vdd

* stress on the detector pair
meas tran vds_det max v(xdet.ln) from=20n to=650n
meas tran tap_max max v(xdet.tap) from=20n to=650n
meas tran ln_min min v(xdet.ln) from=20n to=650n
let vgd_det = tap_max - ln_min

* a reading between the rails or a latch that changed while held voids the run
if mean(midrail) + mean(midrail_end) > 0
  echo "error: comparator output between the rails"
  let void_run = missing_vector
end
if mean(abs(bits - bits_end)) > 0
  echo "error: latch output changed while CLK was low"
  let void_run = missing_vector
end
if abs(k_tap/k_run1 - 1) > 0.01
  echo "error: tap ratio differs between runs by more than 1 %"
  let void_run = missing_vector
end

echo "strobes: $&bits"
print cmp_above cmp_below k_tap slope_mv_db ripple_mv
print trip_db p_target_dbm p_above_db p_below_db tgt_run2 cm_above cm_below
print det_ua cmp_uw vds_det vgd_det
.endc
.end
