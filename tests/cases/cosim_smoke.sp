Calibration logic cosimulation smoke test

.option num_threads=1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice

* Supply
vdd vdd 0 1.2

* Clock, reset and power-down sources
vclk clk_source 0 pulse(0 1.2 2n 50p 50p 3.95n 8n)
rclk clk_source clk 200
cclk clk 0 5f
vrst rst_source 0 pwl(0 0 33n 0 33.1n 1.2)
rrst rst_source rst_n 1k
crst rst_n 0 5f
vpd pd_source 0 pwl(0 0 401n 0 401.1n 1.2 443n 1.2 443.1n 0)
rpd pd_source pd 1k
cpd pd 0 5f

* Gate the clock as in the macro
xenable enable pd cal_done vdd 0 sg13g2_nor2_1
xgate clk_logic clk enable vdd 0 sg13g2_nand2_1
cclk_logic clk_logic 0 2f   $ wire estimate

* Decide as a replica needing 12.6 codes
* The threshold sits half a code below each code, so the search rounds to 13.
bcmp cmp_source 0 v = 1.2 * u(v(cmp_clk) - 0.6) * u(12.6 + 0.5 -
+ (16 * u(v(code4) - 0.6) + 8 * u(v(code3) - 0.6) + 4 * u(v(code2) - 0.6)
+ + 2 * u(v(code1) - 0.6) + u(v(code0) - 0.6)))
rcmp cmp_source cmp 1k
ccmp cmp 0 10f

* Logic inputs
* Both thresholds are equal, because an input between them reaches Icarus as x
* and a 0-x-1 clock edge would clock the logic twice.
aclk [clk_logic] [clk_d] to_digital
arst [rst_n] [rst_n_d] to_digital
apd [pd] [pd_d] to_digital
acmp [cmp] [cmp_d] to_digital
.model to_digital adc_bridge in_low=0.6 in_high=0.6 rise_delay=20p fall_delay=20p

* Logic, inputs then outputs in port order, vectors MSB first
* ngspice lowers the case of sim_args, so the compiled logic keeps a lower-case
* name and is looked up in the folder that ngspice runs in. The output delay is
* set to 50 ps since d_cosim otherwise adds 1 ns to every output.
acal [clk_d rst_n_d pd_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d cal_done_d rep_rst_d rep_chg_d cmp_clk_d init_d]
+ cal_sar_logic
.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["cal_sar.vvp"] delay=50p

* Logic outputs
adac [code4_d code3_d code2_d code1_d code0_d cal_done_d rep_rst_d rep_chg_d cmp_clk_d init_d]
+ [code4_b code3_b code2_b code1_b code0_b cal_done_b rep_rst_b rep_chg_b cmp_clk_b init_b] to_analog
.model to_analog dac_bridge out_low=0 out_high=1.2 out_undef=0.6 input_load=1f t_rise=20p t_fall=20p

* Buffer every output with a kit cell
xbuf4 code4 code4_b vdd 0 sg13g2_buf_1
xbuf3 code3 code3_b vdd 0 sg13g2_buf_1
xbuf2 code2 code2_b vdd 0 sg13g2_buf_1
xbuf1 code1 code1_b vdd 0 sg13g2_buf_1
xbuf0 code0 code0_b vdd 0 sg13g2_buf_1
xbufd cal_done cal_done_b vdd 0 sg13g2_buf_1
xbufr rep_rst rep_rst_b vdd 0 sg13g2_buf_1
xbufc rep_chg rep_chg_b vdd 0 sg13g2_buf_1
xbufs cmp_clk cmp_clk_b vdd 0 sg13g2_buf_1
xbufi init init_b vdd 0 sg13g2_buf_1
cl4 code4 0 5f   $ wire estimate
cl3 code3 0 5f   $ wire estimate
cl2 code2 0 5f   $ wire estimate
cl1 code1 0 5f   $ wire estimate
cl0 code0 0 5f   $ wire estimate
cld cal_done 0 3f   $ wire estimate
clr rep_rst 0 3f   $ wire estimate
clc rep_chg 0 3f   $ wire estimate
cls cmp_clk 0 3f   $ wire estimate
cli init 0 3f   $ wire estimate

.control
set num_threads=1
save clk_logic pd cmp code4 code3 code2 code1 code0 cal_done rep_rst rep_chg cmp_clk init

* Run the one analysis the logic allows
tran 10p 1.1u

* Read the final code
let last = length(time) - 1
let code = 16 * (v(code4)[last] gt 0.6) + 8 * (v(code3)[last] gt 0.6) + 4 * (v(code2)[last] gt 0.6) + 2 * (v(code1)[last] gt 0.6) + (v(code0)[last] gt 0.6)
let done = v(cal_done)[last] gt 0.6
echo "code = $&code"
echo "cal_done = $&done"
let init_end = v(init)[last] gt 0.6
echo "init = $&init_end"

* Time the finished search
meas tran done_time when v(cal_done)=0.6 rise=1
let done_ns = done_time * 1e9
echo "cal_done_time_ns = $&done_ns"
.endc

.end
