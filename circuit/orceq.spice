* Orceq receive equalizer

.subckt orceq inp inn outp outn vcm clk rst_n pd
+ k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 cal_done
+ vdd vss

* power-down distribution
xpdb pdb pd vdd vss sg13g2_inv_2
xpdi pdi pdb vdd vss sg13g2_inv_2

* capacitor code calibration
xcal clk rst_n pdi code_0 code_1 code_2 code_3 code_4 cal_done init vdd vss calibrator

* reference and common mode
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pdi pdb vdd vss bias

* three equalizer stages
xeq inp inn outp outn vcm k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 ib1 ib2 ib3 ib4 ib5 ib6 pdi pdb init vdd vss equalizer

* wire loads
cw6 code_4 vss 40f

.ends orceq
