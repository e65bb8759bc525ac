RC branch admittance case
.option num_threads=1

* branch with its pole at 4 MHz
Vdrive t 0 dc 0 ac 1
Vprobe t x 0
Rbranch x y 1k
Cbranch y 0 39.78874p

.control
set wr_singlescale
set wr_vecnames
ac dec 20 1e5 1e8
wrdata rc_branch_ac.dat v(t) i(Vprobe)
.endc
.end
