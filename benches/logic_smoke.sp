logic smoke test: sar_ctrl through d_cosim with a comparator answer for code 9

.include logic/sar_ctrl_cosim.spice

* start is raised between clock edges at t_start, so the search starts on the next rising edge
.param t_start = 130n

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 20n 200p 200p 19.8n 40n)
vrst rst_n 0 pulse(0 {vdd} 50n 200p 200p 2u 4u)
vstart start 0 pulse(0 {vdd} {t_start} 200p 200p 2u 4u)
vmanual manual 0 0
vcode_in code_in 0 0

* comparator answer for target 9
* Strobes begin at 340, 420, 500 and 580 ns. Trials 8 and 9 read low, trials 12 and 10 read high,
* and each decision appears 2 ns into its strobe and holds until the next one.
vcmp cmp 0 pwl(0 0 422n 0 422.2n {vdd} 582n {vdd} 582.2n 0)

xlogic clk rst_n start manual code_in code_in code_in code_in cmp
+ code3 code2 code1 code0 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ cmpclk done sar_ctrl_cosim

* loads: the kit buffer that each output drives in squall_analog
xload_en0 en0 0 0 vdd vdd en0_x sky130_fd_sc_hd__buf_4
xload_en1 en1 0 0 vdd vdd en1_x sky130_fd_sc_hd__buf_4
xload_en2 en2 0 0 vdd vdd en2_x sky130_fd_sc_hd__buf_4
xload_en3 en3 0 0 vdd vdd en3_x sky130_fd_sc_hd__buf_4
xload_en4 en4 0 0 vdd vdd en4_x sky130_fd_sc_hd__buf_4
xload_en5 en5 0 0 vdd vdd en5_x sky130_fd_sc_hd__buf_4
xload_en6 en6 0 0 vdd vdd en6_x sky130_fd_sc_hd__buf_4
xload_en7 en7 0 0 vdd vdd en7_x sky130_fd_sc_hd__buf_4
xload_en8 en8 0 0 vdd vdd en8_x sky130_fd_sc_hd__buf_4
xload_en9 en9 0 0 vdd vdd en9_x sky130_fd_sc_hd__buf_4
xload_en10 en10 0 0 vdd vdd en10_x sky130_fd_sc_hd__buf_4
xload_en11 en11 0 0 vdd vdd en11_x sky130_fd_sc_hd__buf_4
xload_en12 en12 0 0 vdd vdd en12_x sky130_fd_sc_hd__buf_4
xload_en13 en13 0 0 vdd vdd en13_x sky130_fd_sc_hd__buf_4
xload_en14 en14 0 0 vdd vdd en14_x sky130_fd_sc_hd__buf_4
xload_en15 en15 0 0 vdd vdd en15_x sky130_fd_sc_hd__buf_4
xload_cmpclk cmpclk 0 0 vdd vdd cmpclk_x sky130_fd_sc_hd__buf_2

.csparam vdd_half = {vdd/2}
.csparam start_time = {t_start}

.control
set num_threads=1
save clk start done cmpclk code3 code2 code1 code0
save en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15
tran 1n 700n

* done is timed from the clock edge that samples start
meas tran edge_at when v(clk)=$&vdd_half rise=1 td=$&start_time
meas tran done_at when v(done)=$&vdd_half rise=1
let done_ns = (done_at - edge_at) * 1e9

* code and enables after done
meas tran code3_v find v(code3) at=680n
meas tran code2_v find v(code2) at=680n
meas tran code1_v find v(code1) at=680n
meas tran code0_v find v(code0) at=680n
let code_final = 8 * (code3_v gt vdd_half) + 4 * (code2_v gt vdd_half) + 2 * (code1_v gt vdd_half) + (code0_v gt vdd_half)
let en_high = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran en_v find v(en$k) at=680n
  let en_high = en_high + (en_v gt vdd_half)
end

print code_final
print done_ns
print en_high
.endc

.end
