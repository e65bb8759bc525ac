* Orceq common-mode feedback

.subckt cmfb outp outn vcm cmc ib pd pdb vdd vss

* output sensing
xrsp outp cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xrsn outn cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xcsp outp cs cap_cmim w=4.5u l=4.5u    $ 30 fF, best common-mode margin at fast
xcsn outn cs cap_cmim w=4.5u l=4.5u    $ 30 fF, best common-mode margin at fast

* bias diode and tail
xmb1 ib ib foot vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u  $ two 2 um unit fingers
xm0 tail ib foot vss sg13_lv_nmos w=42u l=0.5u ng=21 ad=7.48p as=7.48p pd=51.48u ps=51.48u  $ 10.5 x diode, balanced against the loads' demand

* error amplifier
* The pair runs at the input pair's current density, so vcm leaves its tail the same room.
xm1 cmc cs tail vss sg13_lv_nmos w=24u l=0.19u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u  $ 4.6 um2 for matching, W/L of the input pair's share
xm2 ref vcm tail vss sg13_lv_nmos w=24u l=0.19u ng=4 ad=4.08p as=6.12p pd=25.36u ps=38.04u  $ 4.6 um2 for matching, W/L of the input pair's share
xm3 cmc cmc vdd vdd sg13_lv_pmos w=13u l=0.13u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u  $ diode for the op-amp loads, 6.5 um fingers
xm4 ref ref vdd vdd sg13_lv_pmos w=13u l=0.13u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u  $ balances xm3

* power-down
* Open the tail's source, or it leaks 0.7 uA at fast.
xmfoot foot pdb vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=2.72p as=5.44p pd=16.68u ps=33.36u  $ 43 Ohm, 10 mV at 240 uA
xmpd1 ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd2 cmc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 ref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends cmfb
