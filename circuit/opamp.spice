* Orceq fully differential op-amp

.subckt opamp inp inn outp outn cmc ib pd pdb vdd vss

* bias diode
xmb1 ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ gm/ID 13, 5 A/m, L for ro and low leakage

* input pair and tail
xm0 tail ib vss vss sg13_lv_nmos w=80u l=0.5u ng=8 ad=13.6p as=17p pd=82.72u ps=103.4u  $ 400 uA, 20 x diode
xm1 x1p inp tail vss sg13_lv_nmos w=28u l=0.13u ng=4 ad=4.76p as=7.14p pd=29.36u ps=44.04u  $ gm/ID 15, 7 A/m, Cin budget
xm2 x1n inn tail vss sg13_lv_nmos w=28u l=0.13u ng=4 ad=4.76p as=7.14p pd=29.36u ps=44.04u  $ gm/ID 15, 7 A/m, Cin budget

* First-stage loads take all their current from cmc.
* A fixed load share latches the op-amp with both outputs at vss, because the
* input common mode then follows the outputs down and starves the tail.
xm4p x1p cmc vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2 ad=3.06p as=6.12p pd=18.68u ps=37.36u  $ 180 uA, 4.5 x CMFB diode, gm/ID 10, 9 A/m
xm4n x1n cmc vdd vdd sg13_lv_pmos w=18u l=0.13u ng=2 ad=3.06p as=6.12p pd=18.68u ps=37.36u  $ 180 uA, 4.5 x CMFB diode, gm/ID 10, 9 A/m

* Cross-couple a small PMOS pair to cancel part of the x1 conductance for gain.
* Keep its gm well below the total x1 conductance, because a larger pair latches.
xm5p x1p x1n vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ gm 0.2 mS, 60% of x1 conductance
xm5n x1n x1p vdd vdd sg13_lv_pmos w=3u l=0.2u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ gm 0.2 mS, 60% of x1 conductance

* output stage
xm6p outp x1p vdd vdd sg13_lv_pmos w=140u l=0.13u ng=14 ad=23.8p as=27.2p pd=144.8u ps=165.4u  $ gm/ID 10, 9 A/m, 1.2 mA
xm6n outn x1n vdd vdd sg13_lv_pmos w=140u l=0.13u ng=14 ad=23.8p as=27.2p pd=144.8u ps=165.4u  $ gm/ID 10, 9 A/m, 1.2 mA
xm7p outp ib vss vss sg13_lv_nmos w=240u l=0.5u ng=24 ad=40.8p as=44.2p pd=248.2u ps=268.8u  $ 1.2 mA, 60 x diode
xm7n outn ib vss vss sg13_lv_nmos w=240u l=0.5u ng=24 ad=40.8p as=44.2p pd=248.2u ps=268.8u  $ 1.2 mA, 60 x diode

* Miller compensation
xcp x1p zp cap_cmim w=11.5u l=11.5u  $ 200 fF, gm1/Cc for 2.4 GHz
xcn x1n zn cap_cmim w=11.5u l=11.5u  $ 200 fF, gm1/Cc for 2.4 GHz
xrzp zp outp vss rppd w=2u l=2.5u b=0  $ nulling zero near p2
xrzn zn outn vss rppd w=2u l=2.5u b=0  $ nulling zero near p2

* first-stage bleeders
* Pull each first-stage node down with a tenth of the pair's branch current. At
* power-on the outputs start low, so the input common mode starts at vcm/2 and
* the pair is off; without a pull-down the output PMOS stays off and the op-amp
* latches with both outputs at vss (seen at slow).
xblp x1p ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 20 uA, 1 x diode
xbln x1n ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 20 uA, 1 x diode

* power-down
xmpd1 ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 x1p pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd4 x1n pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cwx1p x1p vss 3f
cwx1n x1n vss 3f
cwop outp vss 5f
cwon outn vss 5f
cwtail tail vss 2f

.ends opamp
