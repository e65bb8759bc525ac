* Power-on calibration of the reference and calibrator

* Loosen the transient tolerance
* Only the comparator decisions and the held code are read from this run, so it steps at
* reltol 1e-3 and at most 0.25 ns. Gear integration stays as the sign-off header sets it.
.option reltol=1e-3

* supply from power-on
vsup vdd 0 pwl(0 0 200n {vdd})
vgnd vss 0 0

* 125 MHz clock through 50 Ohm, reset released after the supply
vclk clk_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* power-down distribution as in the top
xpdb pdb pd vdd vss sg13g2_inv_2
xpdi pdi pdb vdd vss sg13g2_inv_2

* reference with the op-amps' mirror inputs as its load
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pdi pdb vdd vss bias
xl1 ib1 ib1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 ib3 ib3 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 ib4 ib4 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 ib5 ib5 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6 ib6 ib6 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cvcm vcm vss 30p

* calibrator with the stages' switch gates on its code lines
xcal clk rst_n pdi code_0 code_1 code_2 code_3 code_4 cal_done init vdd vss calibrator
cc0 code_0 vss 60f
cc1 code_1 vss 120f
cc2 code_2 vss 250f
cc3 code_3 vss 500f
cc4 code_4 vss 1p
cdone cal_done vss 20f
cinit init vss 150f

.control
set num_threads=1
save vdd cal_done code_0 code_1 code_2 code_3 code_4
* Stop five clocks after cal_done rises near 781 ns
tran 50p 820n 0 0.25n
set wr_singlescale
set wr_vecnames
wrdata calibration.dat v(code_0) v(code_1) v(code_2) v(code_3) v(code_4) v(cal_done)
let last = length(time) - 1
let half = v(vdd)[last] / 2
let done = v(cal_done)[last] gt half
let code = 16 * (v(code_4)[last] gt half) + 8 * (v(code_3)[last] gt half) + 4 * (v(code_2)[last] gt half) + 2 * (v(code_1)[last] gt half) + (v(code_0)[last] gt half)
echo "cal_done = $&done"
echo "code = $&code"
.endc
.end
