* Orceq boost branches of one half stage

.subckt kbank t k0 k1 k2 c0 c1 c2 c3 c4 vcm pd pdb vdd vss rt=1k cn=1p
.param wr=2u
.param wen={40000/rt*1u}
.param lr={(0.985*rt - 2*35e-6/wr)*(wr+0.006u)/260}

* weight 1
xr1 t top1 vss rppd w={wr} l={lr}
xb1 top1 k0 c0 c1 c2 c3 c4 vss capbank cn={cn} wen={wen}

* weight 2, same time constant
xr2 t top2 vss rppd w={2*wr} l={lr}
xb2 top2 k1 c0 c1 c2 c3 c4 vss capbank cn={2*cn} wen={2*wen}

* weight 4
xr4 t top4 vss rppd w={4*wr} l={lr}
xb4 top4 k2 c0 c1 c2 c3 c4 vss capbank cn={4*cn} wen={4*wen}

* power-down holds on the series-capacitor nodes
xh1n top1 pd vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh1p top1 pdb vcm vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh2n top2 pd vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh2p top2 pdb vcm vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh4n top4 pd vcm vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xh4p top4 pdb vcm vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
cw1 top1 vss 3f
cw2 top2 vss 4f
cw4 top4 vss 6f

.ends kbank
