* Orceq reference and common-mode generator

.subckt bias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss

* beta multiplier core
xm1 vbn vbn vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=0.68p ad=0.34p ps=5.36u pd=2.68u   $ unit device, moderate inversion at 20 uA
xm2 nd vbn ns vss sg13_lv_nmos w=16u l=0.5u ng=8 as=1.53p ad=1.36p ps=20.5u pd=18.7u    $ K = 4 against xm1
xrs ns vss vss rppd w=1u l=16.4u b=0                                                          $ sets 20 uA, gm tracks 1/R of the rppd banks
xm3 vbn vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u    $ mirror, gm/ID about 8
xm4 vbp vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
* Open xm2's drain in power-down: at ff and 85 C it leaks 0.2 uA with the full supply across it.
xsw vbp pdlb nd vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u        $ Ron about 1 kOhm, outside the gm loop
xswa vbp pdb nd vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u       $ keeps the core closed while pd is low, whatever the delay chain shows

* start-up
* It needs no delay: the core sustains itself through the entry sequence.
xsu1 stx pd vdd vdd sg13_lv_pmos w=0.15u l=8u as=0.05p ad=0.05p ps=1u pd=1u              $ weak pull-up, about 0.3 uA
xsu2 stx vbn vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u       $ wins once the core runs
xsu3 vbp stx vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u       $ kicks the PMOS gate low
xsu4 stx pd vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* power-down clamps
* Each clamp or switch on the delayed pdl is paired with one on pd itself, so that with pd
* low the core and the follower never depend on the delay chain's state.
xpd1 vbp pdlb vpc vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd1a vpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   $ series with xpd1: no clamp while pd is low
xpd2 vbn pdl vnc vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xpd2a vnc pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ series with xpd2: no clamp while pd is low

* current outputs, 20 uA each
xo1 ib1 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xo2 ib2 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xo3 ib3 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xo4 ib4 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xo5 ib5 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u
xo6 ib6 vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u

* common-mode generator
* Stays on in power-down, where the sleeping drive follows it.
* The stacked pair acts as one diode: xmv copies the input pair's Vgs with body effect, and xmt below it, in triode on the same gate, stands for the tail's Vdsat.
xrv vdd vref vss rppd w=0.5u l=1000u b=0                                                   $ 0.6 to 1.2 uA, rppd for a small spread over the corners
xmv vref vref vs vss sg13_lv_nmos w=0.15u l=0.13u as=0.05p ad=0.05p ps=0.98u pd=0.98u     $ input pair's L, near its current density
xmt vs vref vss vss sg13_lv_nmos w=0.3u l=12u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ 0.15 V at slow
xcv vref vss cap_cmim w=26u l=26u                                                         $ 1 pF, filters the generator and holds vref when the follower shuts

* vcm buffer
* A follower drives vcm while active. The stage-1 input resistors load vcm until
* the op-amps are up, and the 170 kOhm generator alone then collapses to 0 V with
* every output held low, so the buffer must source tens of uA at start-up.
xob ibb vbp vdd vdd sg13_lv_pmos w=8u l=0.5u ng=2 as=1.36p ad=0.68p ps=9.36u pd=4.68u     $ 20 uA, as the other outputs
xbd ibb ibb bfoot vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u     $ diode, as the op-amp's
xbt btail ibb bfoot vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u   $ 20 uA tail
xb1 bx vcm btail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u   $ feedback side, 4 um2 for a 2 mV sigma offset
xb2 by vref btail vss sg13_lv_nmos w=8u l=0.5u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  $ matches xb1
xb3 bx bx bhead vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ mirror load, on the head switch as xb5 so its drop gives no offset
xb4 by bx bhead vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb5 vcm by bhead vdd sg13_lv_pmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u        $ sources freely, 10 x mirror at 100 uA
xb6 vcm ibb bfoot vss sg13_lv_nmos w=20u l=0.5u ng=4 as=3.4p ad=3.4p ps=21.7u pd=21.7u      $ sinks 100 uA
xbc by vcm cap_cmim w=18u l=18u                                                            $ 0.5 pF Miller, 30 MHz loop
xbl vcm vss cap_cmim w=30u l=30u                                                           $ 1.4 pF, second pole beyond 100 MHz

* buffer off in power-down
* The supply switches open first, while the gates still hold both output devices at
* equal currents, so only the small head and foot nodes discharge into vcm.
* The output devices sit on head and foot switches, because at fast the off
* 20 um sink alone leaks 0.27 uA out of vcm, 41 mV across the generator.
xbfs bfoot pdlb vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ 10 mV at 120 uA
xbfsa bfoot pdb vss vss sg13_lv_nmos w=10u l=0.13u as=3.4p ad=3.4p ps=20.68u pd=20.68u    $ parallel with xbfs: closed while pd is low
xbhs bhead pdl vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u     $ 10 mV at 100 uA, more at start-up
xbhsa bhead pd vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u     $ parallel with xbhs: closed while pd is low
xbp1 by pdgb vbc vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp1a vbc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2 ibb pdg vic vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbp2a vic pd vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sleeping drive
* Always on. When active, the follower's far lower output resistance sets vcm and this
* amplifier idles within its offset. In power-down it holds vcm and the 34 pF of held
* nodes, which form its one dominant pole.
xst stail vref vss vss sg13_lv_nmos w=0.3u l=32u as=0.1p ad=0.1p ps=1.28u pd=1.28u          $ about 0.4 x the generator's current, 0.5 uA at fast within the power-down budget
xs1 sx vref stail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ 8 um2, offset sigma below the follower's
xs2 vcm vcm stail vss sg13_lv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ matches xs1
xs3 sx sx vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u                 $ W/L 1, so the pair keeps its Vds at slow
xs4 vcm sx vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* entry delay
* pdl rises 0.4 to 0.8 us after pd, after every op-amp has raised its own, and falls with it.
xdch ramp pdb vdd vdd sg13_lv_pmos w=0.15u l=16u as=0.05p ad=0.05p ps=1u pd=1u               $ about 0.15 uA into xdcr
xddis ramp pdb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ clears the ramp at once on wake
xdcr ramp vss cap_cmim w=14u l=14u                                                             $ 0.3 pF, 0.4 us at fast
xdi1 rampb ramp vdd vss sg13g2_inv_1
xdi2 pdl rampb vdd vss sg13g2_inv_1
xdi3 pdlb pdl vdd vss sg13g2_inv_1
xdg pdg pdl vdd vss sg13g2_dlygate4sd3_1                                                     $ gates the follower's outputs a few ns after its supplies open
xdgi pdgb pdg vdd vss sg13g2_inv_1

* wire loads
cw1 vbp vss 20f
cw2 vcm vss 30f
cw3 vref vss 10f

.ends bias
