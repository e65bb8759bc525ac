* Orceq fully differential op-amp

.subckt opamp inp inn outp outn cmc ib pd pdb pdl pdlb vdd vss

* bias diode
xmb1 ib ib foot vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 4 um unit finger, gm/ID 13, L for ro and low leakage

* input pair and tail
xm0 tail ib foot vss sg13_lv_nmos w=80u l=0.5u ng=20 ad=13.6p as=14.96p pd=86.8u ps=95.48u  $ 440 uA, 20 x diode
xm1 x1p inp tail vss sg13_lv_nmos w=28u l=0.13u ng=4 ad=4.76p as=7.14p pd=29.36u ps=44.04u  $ gm/ID 15, 7 A/m, Cin budget
xm2 x1n inn tail vss sg13_lv_nmos w=28u l=0.13u ng=4 ad=4.76p as=7.14p pd=29.36u ps=44.04u  $ gm/ID 15, 7 A/m, Cin budget

* First-stage loads take all their current from cmc.
* A fixed load share latches the op-amp with both outputs at vss, because the
* input common mode then follows the outputs down and starves the tail.
xm3 cmc cmc vdd vdd sg13_lv_pmos w=13u l=0.26u ng=2 ad=2.21p as=4.42p pd=13.68u ps=27.36u  $ cmc diode, half a load, L for matching
xm4p x1p cmc vdd vdd sg13_lv_pmos w=26u l=0.26u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u  $ 2 x the cmc diode on its 6.5 um finger
xm4n x1n cmc vdd vdd sg13_lv_pmos w=26u l=0.26u ng=4 ad=4.42p as=6.63p pd=27.36u ps=41.04u  $ 2 x the cmc diode on its 6.5 um finger

* Sink a fixed current from each first-stage output.
* With the input pair starved (outputs and inputs low at power-up) the CMFB then
* still pulls x1 down through the loads, so the op-amp leaves that state.
xm8p x1p ib foot vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  $ 55 uA, 2 x diode
xm8n x1n ib foot vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u  $ 55 uA, 2 x diode

* Cross-couple a small PMOS pair to cancel part of the x1 conductance for gain.
* Keep its gm well below the total x1 conductance, because a larger pair latches.
xm5p x1p x1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ output devices' L, so its current tracks theirs
xm5n x1n x1p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ output devices' L, so its current tracks theirs

* output stage
xm6p outp x1p head vdd sg13_lv_pmos w=140u l=0.13u ng=16 ad=23.8p as=26.78p pd=145.4u ps=163.6u  $ gm/ID 10.5, 9 A/m, 1.23 mA
xm6n outn x1n head vdd sg13_lv_pmos w=140u l=0.13u ng=16 ad=23.8p as=26.78p pd=145.4u ps=163.6u  $ gm/ID 10.5, 9 A/m, 1.23 mA
xm7p outp ibo foot vss sg13_lv_nmos w=176u l=0.5u ng=44 ad=29.92p as=31.28p pd=191u ps=199.6u  $ 1.23 mA, 44 x diode
xm7n outn ibo foot vss sg13_lv_nmos w=176u l=0.5u ng=44 ad=29.92p as=31.28p pd=191u ps=199.6u  $ 1.23 mA, 44 x diode

* Miller compensation
xcp x1p zp cap_cmim w=5.5u l=5.5u  $ 45 fF, with the xm6 overlap |A|*f of 2.1 GHz at slow
xcn x1n zn cap_cmim w=5.5u l=5.5u  $ 45 fF, with the xm6 overlap |A|*f of 2.1 GHz at slow
xrzp zp outp vss rppd w=2u l=2.5u b=0  $ nulling zero near p2
xrzn zn outn vss rppd w=2u l=2.5u b=0  $ nulling zero near p2

* Feed the output sinks through a resistor.
* Above about 20 MHz their shared gate then follows the output common mode through
* Cgd, which damps the common-mode loop; differential signals cancel on it.
xrg ibf ibo vss rppd w=1u l=20u b=0  $ 5 kOhm, with the xm7 gates a 20 MHz corner
xmfeed ib pdb ibf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ opens the feed on pd; narrow, so its channel charge barely moves ib and ibo

* power-down
* The held outputs are the drains of the off output devices, and their leakage
* flows into the vcm generator. Each output branch gets a stacked switch,
* head above and foot below, shared by both sides so differential currents cancel.
* The tail, bleeders and bias diode share the foot, which keeps their mirror exact.
xmhead head pdl vdd vdd sg13_lv_pmos w=240u l=0.13u ng=24 ad=40.8p as=44.2p pd=248.2u ps=268.8u  $ 9 Ohm, 22 mV at 2.5 mA
xmfoot foot pdlb vss vss sg13_lv_nmos w=160u l=0.13u ng=16 ad=27.2p as=30.6p pd=165.4u ps=186.1u  $ 4 Ohm, 12 mV at 3 mA
* Join head and foot in power-down: both settle near mid-supply, so each off output
* device sees its gate 0.6 V beyond cut-off. Plain stacks still leaked 0.11 uA net.
xmlinkn head pdl foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ carries only leakage
xmlinkp foot pdlb head vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ carries only leakage
xmpd1 ib pdl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 x1p pdlb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ shuts the output PMOS once the sinks have faded
xmpd4 x1n pdlb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 ad=4.08p as=4.08p pd=24.68u ps=24.68u  $ shuts the output PMOS once the sinks have faded
xmpd5 ibo pdl vss vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ shuts the faded sinks as pdlb shuts the output PMOS
xmramp ibo vdd rampm vss sg13_lv_nmos w=0.15u l=3u ng=1 ad=0.05p as=0.05p pd=1u ps=1u  $ a few uA, so the sinks fade over tens of ns under the common-mode loop and stay off
xmrampsw rampm pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=1u ps=1u  $ switches xmramp, whose gate stays at vdd so no channel charge reaches ibo

* entry sequence
* pdl rises once the sinks have faded below 1% of their current, and falls with pd.
* It closes the stage's hold switches, clamps the op-amp and CMFB and opens their
* supply switches, so no current is cut while it still flows. The threshold compares
* a copy of the sinks with a copy of the bias diode, so it holds at every corner.
xmsense sense ibo foot vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u  $ the bias diode's W/L, on the sinks' gate and source
xmrefn refp ib foot vss sg13_lv_nmos w=0.15u l=2u ng=1 ad=0.05p as=0.05p pd=1u ps=1u  $ 0.94% of the diode's W/L: sense flips when the sinks carry under 1% of their current
xmrefp refp refp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpull sense refp vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ mirrors xmrefp 1:1, so the threshold is a ratio at every corner
xmkeep sense pdb vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=1u ps=1u  $ about 0.05 uA in power-down only: holds pdl once ib and ibo are clamped, and raises the threshold to about 1.3%
xmi1n senseb sense vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmi1p senseb sense vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnor1 pdx pdb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ pdx is pd and not senseb
xmnor2 pdx senseb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmnor3 pdx pdb nmid vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmnor4 nmid senseb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmi2n pdlb pdx vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ pdlb falls first, so the output PMOS shuts before the head opens
xmi2p pdlb pdx vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmi3n pdl pdlb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ drives the head switch and the stage's holds
xmi3p pdl pdlb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.ends opamp
