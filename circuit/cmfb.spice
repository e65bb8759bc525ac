* Orceq common-mode feedback

.subckt cmfb outp outn vcm cmc ib pd pdb vdd vss

* output sensing
xrsp outp cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xrsn outn cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xcsp outp cs cap_cmim w=6u l=6u    $ 54 fF, cancels the sense pole with both pairs' gates on cs
xcsn outn cs cap_cmim w=6u l=6u    $ 54 fF, cancels the sense pole with both pairs' gates on cs

* bias diode and fast tail
xmb1 ib ib foot vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u  $ two 2 um unit fingers
xm0 tail ib foot vss sg13_lv_nmos w=24u l=0.5u ng=12 ad=4.08p as=4.76p pd=28.08u ps=32.76u  $ 6 x diode, xm1's share stays below the cmc diode's current

* fast path
* The pair sinks part of the cmc diode's current and sets the loop above a few tens of MHz.
xm1 cmc cs tail vss sg13_lv_nmos w=24u l=0.19u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u  $ W/L of the input pair's share, vcm leaves its tail the same room
xm2 vdd vcm tail vss sg13_lv_nmos w=24u l=0.19u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u  $ W/L of the input pair's share, vcm leaves its tail the same room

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
xm5 drv eo vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=2.72p as=3.4p pd=18.72u ps=23.4u  $ 8 x the mirror, about 9 uA
xm6 drv drv foot vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ one 2 um finger
xm7 cmc drv foot vss sg13_lv_nmos w=10u l=0.26u ng=5 ad=2.04p as=2.04p pd=11.68u ps=11.68u  $ 5 x xm6, the cmc current above the fast pair's share
xcz eo vdd cap_cmim w=13u l=13u  $ 250 fF, the integrator's gain meets the fast path's below 30 MHz

* power-down
* Open the tails' source, or they leak 0.7 uA at fast.
xmfoot foot pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  $ 43 Ohm, 10 mV at 240 uA
xmpd1 ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd2 cmc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 eo pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd4 drv pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends cmfb
