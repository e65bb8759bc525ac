* Orceq common-mode feedback

* size scales the widths and currents; figures beside the devices are at size 1.
.subckt cmfb outp outn vcm cmc ib pd pdb vdd vss size=1

* output sensing
xrsp outp cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xrsn outn cs vss rhigh w=1u l=28u b=0  $ 40 kOhm, 10x the feedback network
xcsp outp cs cap_cmim w=4.5u l=4.5u    $ 30 fF, cancels the sense pole
xcsn outn cs cap_cmim w=4.5u l=4.5u    $ 30 fF, cancels the sense pole

* bias diode and tail
xmb1 ib ib foot vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ gm/ID 13, 5 A/m
xm0 tail ib foot vss sg13_lv_nmos w={48u*size} l=0.5u ng=6 ad={1.02u*48u*size/6} as={1.36u*48u*size/6} pd={6*(48u*size/6+0.34u)} ps={8*(48u*size/6+0.34u)}  $ 230 uA, 12 x diode

* error amplifier
xm1 cmc cs tail vss sg13_lv_nmos w={8u*size} l=0.13u ng=2 ad={0.34u*8u*size/2} as={0.68u*8u*size/2} pd={2*(8u*size/2+0.34u)} ps={4*(8u*size/2+0.34u)}   $ gm/ID 11, 15 A/m, loop gain held down for margin
xm2 ref vcm tail vss sg13_lv_nmos w={8u*size} l=0.13u ng=2 ad={0.34u*8u*size/2} as={0.68u*8u*size/2} pd={2*(8u*size/2+0.34u)} ps={4*(8u*size/2+0.34u)}  $ gm/ID 11, 15 A/m, loop gain held down for margin
xm3 cmc cmc vdd vdd sg13_lv_pmos w={12u*size} l=0.13u ng=2 ad={0.34u*12u*size/2} as={0.68u*12u*size/2} pd={2*(12u*size/2+0.34u)} ps={4*(12u*size/2+0.34u)}  $ 120 uA, 10 A/m, high gm puts the cmc pole above 1 GHz
xm4 ref ref vdd vdd sg13_lv_pmos w={12u*size} l=0.13u ng=2 ad={0.34u*12u*size/2} as={0.68u*12u*size/2} pd={2*(12u*size/2+0.34u)} ps={4*(12u*size/2+0.34u)}  $ balances xm3

* power-down
* Open the tail's source, or it leaks 0.7 uA at fast.
xmfoot foot pdb vss vss sg13_lv_nmos w={16u*size} l=0.13u ng=2 ad={0.34u*16u*size/2} as={0.68u*16u*size/2} pd={2*(16u*size/2+0.34u)} ps={4*(16u*size/2+0.34u)}  $ 43 Ohm, 10 mV at 230 uA
xmpd1 ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd2 cmc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 ref pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cwcs cs vss 2f
cwcmc cmc vss 5f

.ends cmfb
