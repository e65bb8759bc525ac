Orceq PAM5 eye after 100 m of CAT5

.option num_threads=1
.param vdd=1.2
.include ../circuit/orceq.spice
.include ../circuit/stage.spice
.include ../circuit/kbank.spice
.include ../circuit/replica.spice
.include ../circuit/calibrator.spice
.include cable.spice
.include pam5_source.spice

* supply from power-on
vsup vdd 0 pwl(0 0 200n {vdd})
vgnd vss 0 0

* clock, reset and power-down through their drivers
vclk clk_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* boost codes for 100 m: k1 = 2, k2 = 7, k3 = 2
vkhi khi 0 {vdd}
vklo klo 0 0
rk10 khi k1_0 1k
rk11 klo k1_1 1k
rk12 klo k1_2 1k
rk20 khi k2_0 1k
rk21 khi k2_1 1k
rk22 khi k2_2 1k
rk30 klo k3_0 1k
rk31 khi k3_1 1k
rk32 klo k3_2 1k

* PAM5 source, 100 Ohm, transformer-coupled so its centre sits on vcm
xsrc sp sn vcm pam5_source
rsp sp ap 50
rsn sn an 50
xcable ap an bp bn cable

* termination with its centre tap on vcm
rtp bp vcm 50
rtn bn vcm 50

* macro and ADC load
xdut bp bn outp outn vcm clk rst_n pd k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 cal_done vdd vss orceq
cadcp outp vss 0.5p
cadcn outn vss 0.5p

.control
set num_threads=1
save outp outn cal_done code_0 code_1 code_2 code_3 code_4
tran 20p 2.7u
set wr_singlescale
set wr_vecnames
wrdata eye.dat v(outp) v(outn)

* calibrated code and its time
let last = length(time) - 1
let code = 16 * (v(code_4)[last] gt 0.6) + 8 * (v(code_3)[last] gt 0.6) + 4 * (v(code_2)[last] gt 0.6) + 2 * (v(code_1)[last] gt 0.6) + (v(code_0)[last] gt 0.6)
echo "code = $&code"
meas tran done_time when v(cal_done)=0.6 rise=1
let done_ns = done_time * 1e9
echo "cal_done_ns = $&done_ns"
.endc
.end
