* Orceq clocked comparator

.subckt comparator inp inn clk above vdd vss

* tail
xmt tail clk vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u   $ fast turn-on, input pair sets the current

* input pair
xm1 p inp tail vss sg13_lv_nmos w=32u l=2u ng=4 as=3.4p ad=2.72p ps=41.36u pd=32.68u   $ 64 um2, sigma(Vth) 0.49 mV each
xm2 q inn tail vss sg13_lv_nmos w=32u l=2u ng=4 as=3.4p ad=2.72p ps=41.36u pd=32.68u   $ 64 um2, sigma(Vth) 0.49 mV each

* regenerative latch
xm3 x y p vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u      $ 1 um2, offset divided by the integration gain
xm4 y x q vss sg13_lv_nmos w=4u l=0.26u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u      $ 1 um2, offset divided by the integration gain
xm5 x y vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
xm6 y x vdd vdd sg13_lv_pmos w=4u l=0.26u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u

* precharge
xs1 x clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 p clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 q clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* set-reset latch on the precharged outputs
* x falls when inp is above inn and sets the latch; y falling clears it. With both high during precharge, the latch holds the last decision.
xa1 above x an vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa2 an below vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa3 above x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xa4 above below vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb1 below y bn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2 bn above vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb3 below y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb4 below above vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads
cwp p vss 2f
cwq q vss 2f
cwx x vss 2f
cwy y vss 2f
cwa above vss 3f
cwb below vss 3f

.ends comparator
