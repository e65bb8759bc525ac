* Calibration transient of the whole macro

* supply from power-on
vsup vdd 0 pwl(0 0 200n {vdd})
vgnd vss 0 0

* clock and reset through their drivers
vclk clk_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* inputs terminated on vcm
rtp inp vcm 50
rtn inn vcm 50

* macro and ADC load
xdut inp inn outp outn vcm clk rst_n pd k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 cal_done vdd vss orceq
cadcp outp vss 0.5p
cadcn outn vss 0.5p

.control
set num_threads=1
save vdd cal_done code_0 code_1 code_2 code_3 code_4
tran 100p 1u
let last = length(time) - 1
let half = v(vdd)[last] / 2
let code = 16 * (v(code_4)[last] gt half) + 8 * (v(code_3)[last] gt half) + 4 * (v(code_2)[last] gt half) + 2 * (v(code_1)[last] gt half) + (v(code_0)[last] gt half)
let done = v(cal_done)[last] gt half
echo "code = $&code"
echo "cal_done = $&done"
.endc
