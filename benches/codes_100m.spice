* Boost codes for 100 m of CAT5

* k1 = 2, k2 = 7, k3 = 2
vkhi khi 0 {vdd}
vklo klo 0 0
rk10 klo k1_0 1k
rk11 khi k1_1 1k
rk12 klo k1_2 1k
rk20 khi k2_0 1k
rk21 khi k2_1 1k
rk22 khi k2_2 1k
rk30 klo k3_0 1k
rk31 khi k3_1 1k
rk32 klo k3_2 1k
