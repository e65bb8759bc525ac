* Orceq common-mode feedback, quarter size

.subckt cmfb_q outp outn vcm cmc ib pd pdb vdd vss

* output sensing
xrsp outp cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xrsn outn cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xcsp outp cs cap_cmim w=4u l=4u    $ 24 fF, cancels the sense pole on the smaller pair
xcsn outn cs cap_cmim w=4u l=4u    $ 24 fF, cancels the sense pole on the smaller pair

* bias diode and tail
xmb1 ib ib foot vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u  $ two 2 um unit fingers, as the op-amp's
xm0 tail ib foot vss sg13_lv_nmos w=10u l=0.5u ng=5 ad=2.04p as=2.04p pd=14.04u ps=14.04u  $ 2.5 x diode, balanced against the loads' demand

* error amplifier
* The pair runs at the input pair's current density, so vcm leaves its tail the same room.
xm1 cmc cs tail vss sg13_lv_nmos w=12u l=0.38u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u  $ 4.6 um2 for matching, W/L of the input pair's share
xm2 ref vcm tail vss sg13_lv_nmos w=12u l=0.38u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u  $ 4.6 um2 for matching, W/L of the input pair's share
xm3 cmc cmc vdd vdd sg13_lv_pmos w=3.25u l=0.13u ng=1 ad=1.105p as=1.105p pd=7.18u ps=7.18u  $ diode for the op-amp loads, one 3.25 um finger
xm4 ref ref vdd vdd sg13_lv_pmos w=3.25u l=0.13u ng=1 ad=1.105p as=1.105p pd=7.18u ps=7.18u  $ balances xm3

* power-down
* Open the tail's source, or it leaks 0.7 uA at fast.
xmfoot foot pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  $ a few mV at 75 uA
xmpd1 ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd2 cmc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 ref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cwcs cs vss 2f
cwcmc cmc vss 2f

.ends cmfb_q
