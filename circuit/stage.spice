* Orceq equalizer stage

.subckt stage_network inp inn sump sumn outp outn vcm k0 k1 k2 c0 c1 c2 c3 c4 pd pdb vdd vss ri=4k ra=2.8k rb=1.2k rt=1k cn=1p cf=50f
.param wr=2u
.param lri={(ri - 2*35e-6/wr)*(wr+0.006u)/260}
.param lra={(ra - 2*35e-6/wr)*(wr+0.006u)/260}
.param lrb={(rb - 2*35e-6/wr)*(wr+0.006u)/260}
.param scf={sqrt(cf/1.5e-3)}

* input resistors
xrip inp sump vss rppd w={wr} l={lri}
xrin inn sumn vss rppd w={wr} l={lri}

* T networks
xrap sump tp vss rppd w={wr} l={lra}
xrbp tp outp vss rppd w={wr} l={lrb}
xran sumn tn vss rppd w={wr} l={lra}
xrbn tn outn vss rppd w={wr} l={lrb}

* boost branches
xkg k0 k1 k2 c0 c1 c2 c3 c4 g1_0 g1_1 g1_2 g1_3 g1_4 g2_0 g2_1 g2_2 g2_3 g2_4 g4_0 g4_1 g4_2 g4_3 g4_4 vdd vss kgates
xkp tp k0 k1 k2 g1_0 g1_1 g1_2 g1_3 g1_4 g2_0 g2_1 g2_2 g2_3 g2_4 g4_0 g4_1 g4_2 g4_3 g4_4 vcm pd pdb vdd vss kbank rt={rt} cn={cn}
xkn tn k0 k1 k2 g1_0 g1_1 g1_2 g1_3 g1_4 g2_0 g2_1 g2_2 g2_3 g2_4 g4_0 g4_1 g4_2 g4_3 g4_4 vcm pd pdb vdd vss kbank rt={rt} cn={cn}

* lead capacitors, Cf*(Ra+Rb) = Cin*R_I at code 0
xcfp outp sump cap_cmim w={scf} l={scf}
xcfn outn sumn cap_cmim w={scf} l={scf}

* power-down holds on the outputs
xhpn outp pd vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhpp outp pdb vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhnn outn pd vcm vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xhnp outn pdb vcm vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cws1 sump vss 4f
cws2 sumn vss 4f
cwt1 tp vss 5f
cwt2 tn vss 5f
cwo1 outp vss 10f
cwo2 outn vss 10f

.ends stage_network

* The stability bench opens the loop between the amplifier and the network.
* Power-down enters in two steps. On pd the op-amp's output sinks fade while its
* common-mode loop keeps the output devices equal, so the outputs stay at the active
* level. The op-amp raises pdl once the sinks are off, and the hold switches, clamps
* and supply switches follow. The hold switches must not close earlier, because they
* would tie the driven outputs to vcm, the CMFB's own reference. Wake-up starts at once.
.subckt stage inp inn outp outn vcm k0 k1 k2 c0 c1 c2 c3 c4 ibo ibc pd pdb vdd vss ri=4k ra=2.8k rb=1.2k rt=1k cn=1p cf=50f
xnet inp inn sump sumn outp outn vcm k0 k1 k2 c0 c1 c2 c3 c4 pdl pdlb vdd vss stage_network
+ ri={ri} ra={ra} rb={rb} rt={rt} cn={cn} cf={cf}
xamp sumn sump outp outn cmc ibo pd pdb pdl pdlb vdd vss opamp
xcm outp outn vcm cmc ibc pdl pdlb vdd vss cmfb
.ends stage

* Stage with the quarter-size op-amp and CMFB
.subckt stage_q inp inn outp outn vcm k0 k1 k2 c0 c1 c2 c3 c4 ibo ibc pd pdb vdd vss ri=4k ra=2.8k rb=1.2k rt=1k cn=1p cf=50f
xnet inp inn sump sumn outp outn vcm k0 k1 k2 c0 c1 c2 c3 c4 pdl pdlb vdd vss stage_network
+ ri={ri} ra={ra} rb={rb} rt={rt} cn={cn} cf={cf}
xamp sumn sump outp outn cmc ibo pd pdb pdl pdlb vdd vss opamp_q
xcm outp outn vcm cmc ibc pdl pdlb vdd vss cmfb_q
.ends stage_q
