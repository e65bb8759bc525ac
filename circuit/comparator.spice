* Orceq sampled comparator with preamplifier

.subckt comparator inp inn clk en above vdd vss

* enable
xie enb en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpe enb en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sampling switches
* The preamplifier gate waits on inn while clk is low and is joined to inp only once clk is high,
* so the replica never charges the gate and the shared charge cannot change the sign of inp - inn.
xs2 g clk inn vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ Ron about 4 kOhm, 0.3 fC of injection
xs1 g join inp vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* join after three gate delays
xd1n c1 clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1p c1 clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n c2 c1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p c2 c1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3n join c2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3p join c2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* latch strobe about 3.5 ns after clk
* The latch fires only after the preamplifier has settled on the joined input.
xd4n c4 clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd4p c4 clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdr c4 c5 vss rppd w=0.5u l=58u                                                              $ 30 kOhm
xdc c5 vss cap_cmim w=10u l=10u                                                              $ 150 fF
xd6n c6 c5 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd6p c6 c5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd7n c7 c6 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd7p c7 c6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd8n lclk c7 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd8p lclk c7 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preamplifier bias, about 20 uA at typical
xpb fb enb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xrb fb nb vss rppd w=1u l=135u                                                               $ 35 kOhm
xmb nb nb vss vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmo nb enb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ holds the mirror off

* preamplifier, on only while en is high
xmt tail nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u       $ twice the bias device
xm1 d1 g tail vss sg13_lv_nmos w=50u l=1.5u ng=10 as=4.25p ad=3.4p ps=55.1u pd=45.7u      $ 75 um2, sigma(Vth) 0.45 mV each
xm2 d2 inn tail vss sg13_lv_nmos w=50u l=1.5u ng=10 as=4.25p ad=3.4p ps=55.1u pd=45.7u    $ 75 um2, sigma(Vth) 0.45 mV each
xl1 vdd d1 vss rppd w=1u l=77u                                                               $ 20 kOhm, gain about 8
xl2 vdd d2 vss rppd w=1u l=77u

* second pair, always on while en is high
* A continuous pair forms no channel at the strobe, so the latch cannot kick the preamplifier outputs.
xmt2 ltail nb vss vss sg13_lv_nmos w=8u l=1u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u
xl3 x d2 ltail vss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u          $ 4 um2, offset divided by the preamplifier gain
xl4 y d1 ltail vss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* regenerative load
* d2 rises when inp is above inn, so x falls first.
xm5 x y vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u          $ 2 um2
xm6 y x vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* precharge
xs3 x lclk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs4 y lclk vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output buffers
* Buffer x and y before the hold latch: a set-reset gate driven straight from them loads them by its state and gives the comparator hysteresis.
xix xn x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpx xn x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xiy yn y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpy yn y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold latch, NOR set-reset
* xn rises when inp is above inn and sets it, yn clears it; both stay low through precharge.
xa1 above yn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa2 above below vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xa3 above yn an vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xa4 an below vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb1 below xn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb2 below above vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xb3 below xn bn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xb4 bn above vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* wire loads
cwg g vss 3f
cwd1 d1 vss 3f
cwd2 d2 vss 3f
cwx x vss 2f
cwy y vss 2f
cwxn xn vss 1f
cwyn yn vss 1f
cwa above vss 3f
cwb below vss 3f
cwl lclk vss 3f

.ends comparator
