* Orceq three-stage equalizer

.subckt equalizer inp inn outp outn vcm k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 ib1 ib2 ib3 ib4 ib5 ib6 pd pdb init vdd vss

* stages, 4, 90 and 120 MHz boost poles
* Cf of stages 2 and 3 matches the extracted op-amp input capacitance at code 0.
* Each unit capacitor is trimmed below 1/(2*pi*wp1*RT) by the share of switch and
* wire parasitics measured at tt (0.1%, 1.3% and 1.7%), because those grow with
* wp1 while the replica, at 20 MHz, carries less of them. Stage 1's op-amp and
* CMFB run at a quarter size, since its 4 MHz pole needs far less bandwidth.
xs1 inp inn m1p m1n vcm k1_0 k1_1 k1_2 code_0 code_1 code_2 code_3 code_4 ib1 ib2 pd pdb init vdd vss stage_q
+ ri=16k ra=8k rb=8k rt=11.43k cn=3.477p cf=50f
xs2 m1p m1n m2p m2n vcm k2_0 k2_1 k2_2 code_0 code_1 code_2 code_3 code_4 ib3 ib4 pd pdb init vdd vss stage
+ ri=4k ra=2.8k rb=1.2k rt=1.68k cn=1.039p cf=62f
xs3 m2p m2n outp outn vcm k3_0 k3_1 k3_2 code_0 code_1 code_2 code_3 code_4 ib5 ib6 pd pdb init vdd vss stage
+ ri=4k ra=2.8k rb=1.2k rt=2.333k cn=0.559p cf=62f

* wire loads
cw1 m1p vss 15f
cw2 m1n vss 15f
cw3 m2p vss 15f
cw4 m2n vss 15f

.ends equalizer
