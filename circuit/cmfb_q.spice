* Orceq common-mode feedback, quarter size

.subckt cmfb_q outp outn vcm cmc ib pd pdb vdd vss

* output sensing
xrsp outp cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xrsn outn cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xcsp outp cs cap_cmim w=6.5u l=6.5u    $ 63 fF, cancels the sense pole with both pairs' gates on cs
xcsn outn cs cap_cmim w=6.5u l=6.5u    $ 63 fF, cancels the sense pole with both pairs' gates on cs

* bias diode and fast tail
xmb1 ib ib foot vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u  $ two 2 um unit fingers, as the op-amp's
xm0 tail ib foot vss sg13_lv_nmos w=6u l=0.5u ng=3 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 1.5 x diode, xm1's share stays below the cmc diode's current

* fast path
* The pair sinks part of the cmc diode's current and sets the loop above a few tens of MHz.
xm1 cmc cs tail vss sg13_lv_nmos w=12u l=0.38u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u  $ 4.6 um2, W/L of the input pair's share
xm2 vdd vcm tail vss sg13_lv_nmos w=12u l=0.38u ng=2 ad=2.04p as=4.08p pd=12.68u ps=25.36u  $ 4.6 um2, W/L of the input pair's share

* error amplifier
* It sinks the rest of the cmc current, so the loads' demand and the mirror mismatch are
* divided by its gain. xcz and the gate of xm5 make its integrating capacitor.
xm10 tails ib foot vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ about 2 uA, a low gm for the integrator
xm11 eo cs tails vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  $ 4 um2 for matching, weak inversion
xm12 ea vcm tails vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  $ 4 um2 for matching, weak inversion
xm13 ea ea vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ Vsg leaves the pair 0.2 V at slow, gm below the pair's
xm14 eo ea vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ Vsg leaves the pair 0.2 V at slow, gm below the pair's

* second stage into the cmc diode
* xm5 runs at the mirror's current density, so its current needs no error at eo.
xm5 drv eo vdd vdd sg13_lv_pmos w=4u l=1u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u  $ 2 x the mirror, about 2.3 uA
xm6 drv drv foot vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ one 2 um finger
xm7 cmc drv foot vss sg13_lv_nmos w=10u l=0.26u ng=5 ad=2.04p as=2.04p pd=11.68u ps=11.68u  $ 5 x xm6, the cmc current above the fast pair's share
xcz eo vdd cap_cmim w=6u l=6u  $ 54 fF, a larger one lowers the common-mode margin at fast

* power-down
* Open the tails' source, or they leak 0.7 uA at fast.
xmfoot foot pdb vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  $ a few mV at 75 uA
xmpd1 ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd2 cmc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 eo pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd4 drv pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cwcs cs vss 2f
cwcmc cmc vss 2f

.ends cmfb_q
