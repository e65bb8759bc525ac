* Orceq capacitor code calibrator

.subckt calibrator clk rst_n pd code_0 code_1 code_2 code_3 code_4 cal_done init vdd vss

* clock gate at the pin
* The NAND2 is the only cell on clk, so nothing toggles in power-down or after calibration.
xen calen pd cal_done vdd vss sg13g2_nor2_1
xgate gclkb clk calen vdd vss sg13g2_nand2_1
xgclk sar_clk gclkb vdd vss sg13g2_inv_1
xrst sar_rst_n rst_n vdd vss sg13g2_buf_1

* successive-approximation logic
* In simulation the synthesisable cal_sar runs in Icarus through d_cosim. Both
* bridge thresholds sit at vdd/2, because an input between them reaches Icarus
* as x and a 0-x-1 clock edge would clock the logic twice.
aclk [sar_clk] [clk_d] to_logic
arst [sar_rst_n] [rst_n_d] to_logic
apd [pd] [pd_d] to_logic
aabv [above] [above_d] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
acal [clk_d rst_n_d pd_d above_d]
+ [code4_d code3_d code2_d code1_d code0_d done_d rep_rst_d rep_chg_d strobe_d init_d] cal_sar
.model cal_sar d_cosim simulation="ivlng" sim_args=["$ROOT/build/cal_sar.vvp"] delay=50p
aout [code4_d code3_d code2_d code1_d code0_d done_d rep_rst_d rep_chg_d strobe_d init_d]
+ [sar_code_4 sar_code_3 sar_code_2 sar_code_1 sar_code_0 sar_done sar_rep_rst sar_rep_chg sar_strobe sar_init] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=30p t_fall=30p

* logic outputs through kit cells
xcd0 code_0 sar_code_0 vdd vss sg13g2_buf_4
xcd1 code_1 sar_code_1 vdd vss sg13g2_buf_4
xcd2 code_2 sar_code_2 vdd vss sg13g2_buf_4
xcd3 code_3 sar_code_3 vdd vss sg13g2_buf_4
xcd4 code_4 sar_code_4 vdd vss sg13g2_buf_4
xdone cal_done sar_done vdd vss sg13g2_buf_1
xrrst rep_rst sar_rep_rst vdd vss sg13g2_buf_1
xrchg rep_chgb sar_rep_chg vdd vss sg13g2_inv_4
xstb strobe sar_strobe vdd vss sg13g2_buf_1
xinit init sar_init vdd vss sg13g2_buf_4

* replica and comparator, on only while calibrating
xrep vc vth rep_chgb rep_rst calen code_0 code_1 code_2 code_3 code_4 vdd vss replica
xcmp vc vth strobe calen above vdd vss comparator

* wire loads
cw1 clk vss 5f
cw2 strobe vss 5f
cw3 rep_chgb vss 10f

.ends calibrator
