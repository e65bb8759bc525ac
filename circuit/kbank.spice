* Orceq boost branches of one half stage

.subckt kbank t en1 en2 en4 g1_0 g1_1 g1_2 g1_3 g1_4 g2_0 g2_1 g2_2 g2_3 g2_4 g4_0 g4_1 g4_2 g4_3 g4_4 vcm pd pdb vdd vss rt=1k cn=1p
xb1 t en1 g1_0 g1_1 g1_2 g1_3 g1_4 vcm pd pdb vdd vss shunt_branch rt={rt} cn={cn} weight=1
xb2 t en2 g2_0 g2_1 g2_2 g2_3 g2_4 vcm pd pdb vdd vss shunt_branch rt={rt} cn={cn} weight=2
xb4 t en4 g4_0 g4_1 g4_2 g4_3 g4_4 vcm pd pdb vdd vss shunt_branch rt={rt} cn={cn} weight=4
.ends kbank

* One binary-weighted branch
* Every weight has the same time constant: RT/weight in series with weight*C.
.subckt shunt_branch t en g0 g1 g2 g3 g4 vcm pd pdb vdd vss rt=1k cn=1p weight=1
.param wr={2u*weight}
.param wen={30000/rt*weight*1u}
.param lr={(0.98*rt - 2*35e-6*weight/wr)*(wr+0.006u)/(260*weight)}

* series resistor and trimmed capacitor
* The switches take 2% of RT, and the resistor the rest. Ron rises 18% from 0 to 85 C,
* and the replica gives its switches the same share, so that drift cancels.
xr t top vss rppd w={wr} l={lr}
xc top en g0 g1 g2 g3 g4 vss capbank cn={weight*cn} wen={wen}

* power-down hold on the series-capacitor node
xhn top pd vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xhp top pdb vcm vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire load
cw top vss {2f + weight*1f}
.ends shunt_branch

* Segment gates and branch enables of one stage
* Both halves of a stage share them, so each gate drives two switches. init holds every
* switch on from reset to the first search, so that no bottom plate keeps the voltage of
* the supply ramp, which would drain the held nodes through its off switch in a sleep.
.subckt kgates k0 k1 k2 c0 c1 c2 c3 c4 en1 en2 en4 g1_0 g1_1 g1_2 g1_3 g1_4 g2_0 g2_1 g2_2 g2_3 g2_4 g4_0 g4_1 g4_2 g4_3 g4_4 init vdd vss

* branch enables
xe1 en1 k0 init vdd vss sg13g2_or2_1
xe2 en2 k1 init vdd vss sg13g2_or2_1
xe4 en4 k2 init vdd vss sg13g2_or2_1

* segment gates
xg1_0 g1_0 c0 k0 init vdd vss sg13g2_a21o_1
xg1_1 g1_1 c1 k0 init vdd vss sg13g2_a21o_1
xg1_2 g1_2 c2 k0 init vdd vss sg13g2_a21o_1
xg1_3 g1_3 c3 k0 init vdd vss sg13g2_a21o_1
xg1_4 g1_4 c4 k0 init vdd vss sg13g2_a21o_1
xg2_0 g2_0 c0 k1 init vdd vss sg13g2_a21o_1
xg2_1 g2_1 c1 k1 init vdd vss sg13g2_a21o_1
xg2_2 g2_2 c2 k1 init vdd vss sg13g2_a21o_1
xg2_3 g2_3 c3 k1 init vdd vss sg13g2_a21o_1
xg2_4 g2_4 c4 k1 init vdd vss sg13g2_a21o_1
xg4_0 g4_0 c0 k2 init vdd vss sg13g2_a21o_1
xg4_1 g4_1 c1 k2 init vdd vss sg13g2_a21o_1
xg4_2 g4_2 c2 k2 init vdd vss sg13g2_a21o_1
xg4_3 g4_3 c3 k2 init vdd vss sg13g2_a21o_1
xg4_4 g4_4 c4 k2 init vdd vss sg13g2_a21o_1
.ends kgates
