* Orceq fully differential op-amp, quarter size

* Hand-sized from the full cell at a quarter of its currents. Every device that
* mirrors the bias diode uses the diode's own 2 um finger, so the ratios hold.
.subckt opamp_q inp inn outp outn cmc ib pd pdb pdl pdlb vdd vss

* bias diode
xmb1 ib ib foot vss sg13_lv_nmos w=4u l=0.5u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u  $ two 2 um unit fingers, 20 uA

* input pair and tail
xm0 tail ib foot vss sg13_lv_nmos w=20u l=0.5u ng=10 ad=3.4p as=4.08p pd=23.4u ps=28.08u  $ 110 uA, 5 x diode
xm1 x1p inp tail vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u  $ gm/ID 15, a quarter of the full pair
xm2 x1n inn tail vss sg13_lv_nmos w=7u l=0.13u ng=1 ad=2.38p as=2.38p pd=14.68u ps=14.68u  $ gm/ID 15, a quarter of the full pair

* First-stage loads take all their current from cmc.
* A fixed load share latches the op-amp with both outputs at vss, because the
* input common mode then follows the outputs down and starves the tail.
xm3 cmc cmc vdd vdd sg13_lv_pmos w=3.25u l=0.26u ng=1 ad=1.105p as=1.105p pd=7.18u ps=7.18u  $ cmc diode, half a load, L for matching
xm4p x1p cmc vdd vdd sg13_lv_pmos w=6.5u l=0.26u ng=2 ad=1.105p as=2.21p pd=7.18u ps=14.36u  $ 2 x the cmc diode on its 3.25 um finger
xm4n x1n cmc vdd vdd sg13_lv_pmos w=6.5u l=0.26u ng=2 ad=1.105p as=2.21p pd=7.18u ps=14.36u  $ 2 x the cmc diode on its 3.25 um finger

* Sink a fixed current from each first-stage output.
* With the input pair starved (outputs and inputs low at power-up) the CMFB then
* still pulls x1 down through the loads, so the op-amp leaves that state.
xm8p x1p ib foot vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 14 uA, one unit finger
xm8n x1n ib foot vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 14 uA, one unit finger

* Cross-couple a small PMOS pair to cancel part of the x1 conductance for gain.
* Keep its gm well below the total x1 conductance, because a larger pair latches.
xm5p x1p x1n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ output devices' L, so its current tracks theirs
xm5n x1n x1p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ output devices' L, so its current tracks theirs

* output stage
xm6p outp x1p head vdd sg13_lv_pmos w=35u l=0.13u ng=4 ad=5.95p as=8.925p pd=36.36u ps=54.54u  $ 0.31 mA, gm/ID 10.5
xm6n outn x1n head vdd sg13_lv_pmos w=35u l=0.13u ng=4 ad=5.95p as=8.925p pd=36.36u ps=54.54u  $ 0.31 mA, gm/ID 10.5
xm7p outp ibo foot vss sg13_lv_nmos w=44u l=0.5u ng=22 ad=7.48p as=8.16p pd=51.48u ps=56.16u  $ 0.31 mA, 11 x diode
xm7n outn ibo foot vss sg13_lv_nmos w=44u l=0.5u ng=22 ad=7.48p as=8.16p pd=51.48u ps=56.16u  $ 0.31 mA, 11 x diode

* Miller compensation
xcp x1p zp cap_cmim w=3.75u l=3.75u  $ 21 fF, a quarter of the full cell's
xcn x1n zn cap_cmim w=3.75u l=3.75u  $ 21 fF, a quarter of the full cell's
xrzp zp outp vss rppd w=2u l=10u b=0  $ nulling zero near p2
xrzn zn outn vss rppd w=2u l=10u b=0  $ nulling zero near p2

* Feed the output sinks through a resistor.
* Above about 20 MHz their shared gate then follows the output common mode through
* Cgd, which damps the common-mode loop; differential signals cancel on it.
xrg ibf ibo vss rppd w=1u l=80u b=0  $ 20 kOhm, the full cell's corner at a quarter of its Cgs
xmfeed ib pdb ibf vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ opens the feed on pd; narrow, so its channel charge barely moves ib and ibo

* power-down
* The held outputs are the drains of the off output devices, and their leakage
* flows into the vcm generator. Each output branch gets a stacked switch,
* head above and foot below, shared by both sides so differential currents cancel.
* The tail, bleeders and bias diode share the foot, which keeps their mirror exact.
xmhead head pdl vdd vdd sg13_lv_pmos w=60u l=0.13u ng=6 ad=10.2p as=13.6p pd=62.04u ps=82.72u  $ 36 Ohm, 22 mV at 0.63 mA
xmfoot foot pdlb vss vss sg13_lv_nmos w=40u l=0.13u ng=4 ad=6.8p as=10.2p pd=41.36u ps=62.04u  $ 16 Ohm, 12 mV at 0.75 mA
* Join head and foot in power-down: both settle near mid-supply, so each off output
* device sees its gate 0.6 V beyond cut-off. Plain stacks still leaked 0.11 uA net.
xmlinkn head pdl foot vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ carries only leakage
xmlinkp foot pdlb head vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ carries only leakage
xmpd1 ib pdl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpd3 x1p pdlb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ shuts the output PMOS once the sinks have faded
xmpd4 x1n pdlb vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u  $ shuts the output PMOS once the sinks have faded
xmpd5 ibo pdl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ shuts the faded sinks as pdlb shuts the output PMOS
xmramp ibo vdd rampm vss sg13_lv_nmos w=0.15u l=12u ng=1 ad=0.05p as=0.05p pd=1u ps=1u  $ a few uA, so the sinks fade over tens of ns under the common-mode loop and stay off
xmrampsw rampm pd vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 ad=0.05p as=0.05p pd=1u ps=1u  $ switches xmramp, whose gate stays at vdd so no channel charge reaches ibo

* wire loads
cwx1p x1p vss 1f
cwx1n x1n vss 1f
cwoutp outp vss 2f
cwoutn outn vss 2f
cwtail tail vss 1f
cwhead head vss 2f
cwfoot foot vss 2f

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

.ends opamp_q
