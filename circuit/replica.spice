* Orceq replica RC and threshold

.subckt replica vc vth chgb rst en c0 c1 c2 c3 c4 vdd vss
.param cn=1p rtot=7.96k wr=2u
.param wen={40000/rtot*1u}
.param lr={(0.985*rtot - 60 - 2*35e-6/wr)*(wr+0.006u)/260}

* charge path, PMOS Ron of about 60 Ohm taken out of the resistor
xmc a chgb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 as=3.4p ad=3.4p ps=13.4u pd=13.4u
xr a vc vss rppd w={wr} l={lr}
xb vc en c0 c1 c2 c3 c4 vss capbank cn={cn} wen={wen}

* reset
xmr vc rst vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xma a rst vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* threshold, 1-exp(-8/(1.01*7.96)) of vdd
* The 1% longer time constant puts the decision halfway between codes, so the search rounds.
xrt1 vdd vth vss rhigh w=1u l={0.3693*64u}
xrt2 vth vbot vss rhigh w=1u l={0.6307*64u - 0.2u}
xme vbot en vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcth vth vss cap_cmim w=12u l=12u

* wire loads
cw1 vc vss 5f
cw2 vth vss 5f

.ends replica
