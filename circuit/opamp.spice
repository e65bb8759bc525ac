* Orceq fully differential op-amp

* size scales the widths and currents; figures beside the devices are at size 1.
.subckt opamp inp inn outp outn cmc ib pd pdb vdd vss size=1

* bias diode
xmb1 ib ib foot vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ gm/ID 13, 5 A/m, L for ro and low leakage

* input pair and tail
xm0 tail ib foot vss sg13_lv_nmos w={80u*size} l=0.5u ng=8 ad={1.36u*80u*size/8} as={1.7u*80u*size/8} pd={8*(80u*size/8+0.34u)} ps={10*(80u*size/8+0.34u)}  $ 440 uA, 20 x diode
xm1 x1p inp tail vss sg13_lv_nmos w={28u*size} l=0.13u ng=4 ad={0.68u*28u*size/4} as={1.02u*28u*size/4} pd={4*(28u*size/4+0.34u)} ps={6*(28u*size/4+0.34u)}  $ gm/ID 15, 7 A/m, Cin budget
xm2 x1n inn tail vss sg13_lv_nmos w={28u*size} l=0.13u ng=4 ad={0.68u*28u*size/4} as={1.02u*28u*size/4} pd={4*(28u*size/4+0.34u)} ps={6*(28u*size/4+0.34u)}  $ gm/ID 15, 7 A/m, Cin budget

* First-stage loads take all their current from cmc.
* A fixed load share latches the op-amp with both outputs at vss, because the
* input common mode then follows the outputs down and starves the tail.
xm4p x1p cmc vdd vdd sg13_lv_pmos w={26u*size} l=0.13u ng=2 ad={0.34u*26u*size/2} as={0.68u*26u*size/2} pd={2*(26u*size/2+0.34u)} ps={4*(26u*size/2+0.34u)}  $ 260 uA, 2.2 x CMFB diode, gm/ID 10, 10 A/m
xm4n x1n cmc vdd vdd sg13_lv_pmos w={26u*size} l=0.13u ng=2 ad={0.34u*26u*size/2} as={0.68u*26u*size/2} pd={2*(26u*size/2+0.34u)} ps={4*(26u*size/2+0.34u)}  $ 260 uA, 2.2 x CMFB diode, gm/ID 10, 10 A/m

* Sink a fixed current from each first-stage output.
* With the input pair starved (outputs and inputs low at power-up) the CMFB then
* still pulls x1 down through the loads, so the op-amp leaves that state.
xm8p x1p ib foot vss sg13_lv_nmos w={8u*size} l=0.5u ng=1 ad={0.34u*8u*size} as={0.34u*8u*size} pd={2*(8u*size+0.34u)} ps={2*(8u*size+0.34u)}  $ 55 uA, 2 x diode, drain CLM counted
xm8n x1n ib foot vss sg13_lv_nmos w={8u*size} l=0.5u ng=1 ad={0.34u*8u*size} as={0.34u*8u*size} pd={2*(8u*size+0.34u)} ps={2*(8u*size+0.34u)}  $ 55 uA, 2 x diode, drain CLM counted

* Cross-couple a small PMOS pair to cancel part of the x1 conductance for gain.
* Keep its gm well below the total x1 conductance, because a larger pair latches.
xm5p x1p x1n vdd vdd sg13_lv_pmos w={3u*size} l=0.2u ng=1 ad={0.34u*3u*size} as={0.34u*3u*size} pd={2*(3u*size+0.34u)} ps={2*(3u*size+0.34u)}  $ gm 0.2 mS, 60% of x1 conductance
xm5n x1n x1p vdd vdd sg13_lv_pmos w={3u*size} l=0.2u ng=1 ad={0.34u*3u*size} as={0.34u*3u*size} pd={2*(3u*size+0.34u)} ps={2*(3u*size+0.34u)}  $ gm 0.2 mS, 60% of x1 conductance

* output stage
xm6p outp x1p head vdd sg13_lv_pmos w={140u*size} l=0.13u ng=14 ad={2.38u*140u*size/14} as={2.72u*140u*size/14} pd={14*(140u*size/14+0.34u)} ps={16*(140u*size/14+0.34u)}  $ gm/ID 10.5, 9 A/m, 1.23 mA
xm6n outn x1n head vdd sg13_lv_pmos w={140u*size} l=0.13u ng=14 ad={2.38u*140u*size/14} as={2.72u*140u*size/14} pd={14*(140u*size/14+0.34u)} ps={16*(140u*size/14+0.34u)}  $ gm/ID 10.5, 9 A/m, 1.23 mA
xm7p outp ibo foot vss sg13_lv_nmos w={176u*size} l=0.5u ng=22 ad={3.74u*176u*size/22} as={4.08u*176u*size/22} pd={22*(176u*size/22+0.34u)} ps={24*(176u*size/22+0.34u)}  $ 1.23 mA, 44 x diode, drain CLM counted
xm7n outn ibo foot vss sg13_lv_nmos w={176u*size} l=0.5u ng=22 ad={3.74u*176u*size/22} as={4.08u*176u*size/22} pd={22*(176u*size/22+0.34u)} ps={24*(176u*size/22+0.34u)}  $ 1.23 mA, 44 x diode, drain CLM counted

* Miller compensation
xcp x1p zp cap_cmim w={7.5u*sqrt(size)} l={7.5u*sqrt(size)}  $ 85 fF, with the xm6 overlap |A|*f of 2.4 GHz
xcn x1n zn cap_cmim w={7.5u*sqrt(size)} l={7.5u*sqrt(size)}  $ 85 fF, with the xm6 overlap |A|*f of 2.4 GHz
xrzp zp outp vss rppd w=2u l={2.5u/size} b=0  $ nulling zero near p2
xrzn zn outn vss rppd w=2u l={2.5u/size} b=0  $ nulling zero near p2

* Feed the output sinks through a resistor.
* Above about 20 MHz their shared gate then follows the output common mode through
* Cgd, which damps the common-mode loop; differential signals cancel on it.
xrg ib ibo vss rppd w=1u l={20u/size} b=0  $ 5 kOhm, with the xm7 gates a 20 MHz corner

* power-down
* The held outputs are the drains of the off output devices, and their leakage
* flows into the 170 kOhm vcm generator. Each output branch gets a stacked switch,
* head above and foot below, shared by both sides so differential currents cancel.
* The tail, bleeders and bias diode share the foot, which keeps their mirror exact.
xmhead head pd vdd vdd sg13_lv_pmos w={240u*size} l=0.13u ng=24 ad={4.08u*240u*size/24} as={4.42u*240u*size/24} pd={24*(240u*size/24+0.34u)} ps={26*(240u*size/24+0.34u)}  $ 9 Ohm, 22 mV at 2.5 mA
xmfoot foot pdb vss vss sg13_lv_nmos w={160u*size} l=0.13u ng=16 ad={2.72u*160u*size/16} as={3.06u*160u*size/16} pd={16*(160u*size/16+0.34u)} ps={18*(160u*size/16+0.34u)}  $ 4 Ohm, 12 mV at 3 mA
* Join head and foot in power-down: both settle near mid-supply, so each off output
* device sees its gate 0.6 V beyond cut-off. Plain stacks still leaked 0.11 uA net.
xmlinkn head pd foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ carries only leakage
xmlinkp foot pdb head vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ carries only leakage
xmpd1 ib pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 x1p pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd4 x1n pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
cwx1p x1p vss 3f
cwx1n x1n vss 3f
cwop outp vss 5f
cwon outn vss 5f
cwtail tail vss 2f
cwhead head vss 5f
cwfoot foot vss 5f

.ends opamp
