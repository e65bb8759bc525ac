* Orceq replica RC and threshold

.subckt replica vc vth chgb rst en c0 c1 c2 c3 c4 vdd vss
.param cn=2p rtot=3.98k wr=2u
.param wen={30000/rtot*1u}
.param lr={(0.98*rtot - 30 - 2*35e-6/wr)*(wr+0.006u)/260}

* charge path, PMOS Ron of about 30 Ohm taken out of the resistor
* The unit is twice the 1 pF one, so the comparator's sampling gate is a small share of it.
xmc a chgb vdd vdd sg13_lv_pmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=26.8u pd=26.8u
xr a vc vss rppd w={wr} l={lr}
xb vc en g0 g1 g2 g3 g4 vss capbank cn={cn} wen={wen}    $ switches at the stages' 2% share of R

* segment gates, code bit and enable
xg0 g0 c0 en vdd vss sg13g2_and2_1
xg1 g1 c1 en vdd vss sg13g2_and2_1
xg2 g2 c2 en vdd vss sg13g2_and2_1
xg3 g3 c3 en vdd vss sg13g2_and2_1
xg4 g4 c4 en vdd vss sg13g2_and2_1

* reset
xmr vc rst vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xma a rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold, 1-exp(-8/(1.01*7.96)) of vdd, about 2 kOhm
* The 1% longer time constant puts the decision halfway between codes, so the search rounds.
xrt1 vdd vth vss rhigh w=4u l={0.3693*25.6u}
xrt2 vth vbot vss rhigh w=4u l={0.6307*25.6u - 0.05u}
xme vbot en vss vss sg13_lv_nmos w=40u l=0.13u ng=8 as=6.8p ad=6.8p ps=26.8u pd=26.8u    $ Ron about 15 Ohm, 0.3% of the lower leg
xcth vth vss cap_cmim w=12u l=12u

* wire loads
cw1 vc vss 5f
cw2 vth vss 5f

.ends replica
