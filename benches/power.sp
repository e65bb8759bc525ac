Orceq active power, power-down current and wake-up

.option num_threads=1
.param vdd=1.2
.include ../circuit/orceq.spice
.include ../circuit/calibrator.spice
.include ../circuit/equalizer.spice
.include ../circuit/stage.spice
.include ../circuit/kbank.spice
.include ../circuit/replica.spice
.include codes_100m.spice

* supply from power-on
vsup vdd 0 pwl(0 0 200n {vdd})
vgnd vss 0 0

* clock, held static through most of the sleep
* The pin's NAND2 blocks the clock in power-down, so only the pin capacitance
* would switch. The clock restarts 300 ns before pd falls for the current window.
vclkraw clk_run 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
vclkgate clk_gate 0 pwl(0 1 1.4u 1 1.401u 0 31.0u 0 31.001u 1)
bclk clk_source 0 v = v(clk_run) * v(clk_gate)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 0 1.3u 0 1.301u {vdd} 31.3u {vdd} 31.301u 0)
rpd pd_source pd 1k

* 0.25 V differential DC input on vcm
vinp inp_source vcm 0.125
vinn inn_source vcm -0.125
rinp inp_source inp 50
rinn inn_source inn 50

* macro and ADC load
xdut inp inn outp outn vcm clk rst_n pd k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 cal_done vdd vss orceq
cadcp outp vss 0.5p
cadcn outn vss 0.5p

.control
set num_threads=1
save vdd outp outn vcm cal_done i(vsup) xdut.xeq.m1p xdut.xeq.m1n xdut.xeq.m2p xdut.xeq.m2n
+ xdut.xeq.xs1.xnet.xkp.xb2.top xdut.xeq.xs1.xnet.xkn.xb2.top xdut.xeq.xs2.xnet.xkp.xb2.top
+ xdut.xeq.xs2.xnet.xkn.xb2.top xdut.xeq.xs3.xnet.xkp.xb2.top xdut.xeq.xs3.xnet.xkn.xb2.top
tran 1n 32.5u 0 10n

* active power after calibration
let supply_power = -v(vdd) * i(vsup)
meas tran active_power avg supply_power from=1.1u to=1.3u
let active_mw = abs(active_power) * 1000
echo "active_mw = $&active_mw"

* power-down current with the clock running
meas tran pd_current avg i(vsup) from=31.1u to=31.3u
let pd_ua = abs(pd_current) * 1e6
echo "pd_ua = $&pd_ua"

* held against active common mode, outputs and series-capacitor nodes
let cm_out1 = (v(xdut.xeq.m1p) + v(xdut.xeq.m1n)) / 2
let cm_out2 = (v(xdut.xeq.m2p) + v(xdut.xeq.m2n)) / 2
let cm_out3 = (v(outp) + v(outn)) / 2
let cm_top1 = (v(xdut.xeq.xs1.xnet.xkp.xb2.top) + v(xdut.xeq.xs1.xnet.xkn.xb2.top)) / 2
let cm_top2 = (v(xdut.xeq.xs2.xnet.xkp.xb2.top) + v(xdut.xeq.xs2.xnet.xkn.xb2.top)) / 2
let cm_top3 = (v(xdut.xeq.xs3.xnet.xkp.xb2.top) + v(xdut.xeq.xs3.xnet.xkn.xb2.top)) / 2
meas tran out1_active avg cm_out1 from=1.1u to=1.3u
meas tran out1_held avg cm_out1 from=31.1u to=31.3u
meas tran out2_active avg cm_out2 from=1.1u to=1.3u
meas tran out2_held avg cm_out2 from=31.1u to=31.3u
meas tran out3_active avg cm_out3 from=1.1u to=1.3u
meas tran out3_held avg cm_out3 from=31.1u to=31.3u
meas tran top1_active avg cm_top1 from=1.1u to=1.3u
meas tran top1_held avg cm_top1 from=31.1u to=31.3u
meas tran top2_active avg cm_top2 from=1.1u to=1.3u
meas tran top2_held avg cm_top2 from=31.1u to=31.3u
meas tran top3_active avg cm_top3 from=1.1u to=1.3u
meas tran top3_held avg cm_top3 from=31.1u to=31.3u
let held_out1_mv = 1000 * abs(out1_held - out1_active)
let held_out2_mv = 1000 * abs(out2_held - out2_active)
let held_out3_mv = 1000 * abs(out3_held - out3_active)
let held_top1_mv = 1000 * abs(top1_held - top1_active)
let held_top2_mv = 1000 * abs(top2_held - top2_active)
let held_top3_mv = 1000 * abs(top3_held - top3_active)
echo "held_cm_mv = $&held_out1_mv"
echo "held_cm_mv = $&held_out2_mv"
echo "held_cm_mv = $&held_out3_mv"
echo "held_cm_mv = $&held_top1_mv"
echo "held_cm_mv = $&held_top2_mv"
echo "held_cm_mv = $&held_top3_mv"

set wr_singlescale
set wr_vecnames
wrdata wake.dat v(outp) v(outn)
.endc
.end
