.subckt sar_ctrl_cosim CLK RST_N START MANUAL CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CMP
+ CODE3 CODE2 CODE1 CODE0 EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
+ CMPCLK DONE

* inputs
ain [CLK RST_N START MANUAL CODE_IN3 CODE_IN2 CODE_IN1 CODE_IN0 CMP]
+ [clk_d rst_n_d start_d manual_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d] sar_ctrl_in
.model sar_ctrl_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic
* ngspice lowers the case of sim_args paths, so the whole bench links the image into its run
* folder and passes the link instead.
* The output delay must be longer than the first time step (about 10 ps, set by the input bridge).
* A shorter one schedules the reset values of time 0 in the past, and ngspice warns.
acore [clk_d rst_n_d start_d manual_d code_in3_d code_in2_d code_in1_d code_in0_d cmp_d]
+ [code3_d code2_d code1_d code0_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d cmpclk_d done_d]
+ sar_ctrl_core
.model sar_ctrl_core d_cosim(simulation="ivlng" sim_args=["$ROOT/build/logic/sar_ctrl_cosim.vvp"]
+ delay=100p)

* outputs
* Each output rises and falls in 500 ps, about a kit flop's edge into its wire and the enable
* buffer it drives. With 100 ps edges from these ideal sources, ngspice stalled at clock edges
* in several mismatch samples of the whole bench; a 200 ohm series resistance did not cure it.
aout [code3_d code2_d code1_d code0_d en15_d en14_d en13_d en12_d en11_d en10_d en9_d en8_d en7_d en6_d en5_d en4_d en3_d en2_d en1_d en0_d cmpclk_d done_d]
+ [CODE3 CODE2 CODE1 CODE0 EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 CMPCLK DONE]
+ sar_ctrl_out
.model sar_ctrl_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=500p t_fall=500p)

.ends
