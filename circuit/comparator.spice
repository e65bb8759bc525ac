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
cwp p vss 2f
cwq q vss 2f
cwx x vss 2f
cwy y vss 2f
cwxn xn vss 1f
cwyn yn vss 1f
cwa above vss 3f
cwb below vss 3f

.ends comparator
