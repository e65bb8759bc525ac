* Orceq reference start-up and power-down

.option num_threads=1

* supply ramp and pd cycle
* The load mirrors' drains sit on their own source, so vddb carries the block alone.
vddb vddb 0 pwl(0 0 10u {vdd})
vddl vddl 0 pwl(0 0 10u {vdd})
vload vload 0 0.3
vpdin pdin 0 pwl(0 0 20u 0 20.0001u {vdd} 30u {vdd} 30.0001u 0)

* pd drivers as in the top
xpdb pdb pdin vddl 0 sg13g2_inv_2
xpd pd pdb vddl 0 sg13g2_inv_2

xdut ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vddb 0 bias

* op-amp bias loads: diode, 560 um of mirror gates, pd clamp
.subckt loadamp ib pd vload
vsense ib d 0
xmb d d 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmm vload d 0 0 sg13_lv_nmos w=560u l=0.5u ng=56 ad=95.2p as=100p pd=579u ps=600u
xmpd d pd 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw d 0 20f
.ends loadamp

* CMFB bias loads: diode, 16 um tail, pd clamp
.subckt loadcm ib pd vload
vsense ib d 0
xmb d d 0 0 sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmm vload d 0 0 sg13_lv_nmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=17.36u ps=34.72u
xmpd d pd 0 0 sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
cw d 0 10f
.ends loadcm

xl1 ib1 pd vload loadamp
xl2 ib2 pd vload loadcm
xl3 ib3 pd vload loadamp
xl4 ib4 pd vload loadcm
xl5 ib5 pd vload loadamp
xl6 ib6 pd vload loadcm

* vcm load and leakage probe
* The probe pushes 0.1 uA into vcm, then pulls it, while pd is high.
cvcm vcm 0 1p
ileak 0 vcm pwl(0 0 25u 0 25.01u 0.1u 27u 0.1u 27.01u -0.1u 29u -0.1u 29.01u 0)

.control
set num_threads=1
save vddb vcm pd i(vddb) v.xl1.vsense#branch v.xl2.vsense#branch v.xl3.vsense#branch v.xl4.vsense#branch v.xl5.vsense#branch v.xl6.vsense#branch
tran 0.5n 34u 0 5n

* settle figure for one window
* Every sample after t0 that is more than 2% off its final value counts.
let worst = 0
let ramp_ns = 0
let release_ns = 0
let idx = 1
while idx <= 6
  let cur = -v.xl1.vsense#branch
  if idx = 2
    let cur = -v.xl2.vsense#branch
  end
  if idx = 3
    let cur = -v.xl3.vsense#branch
  end
  if idx = 4
    let cur = -v.xl4.vsense#branch
  end
  if idx = 5
    let cur = -v.xl5.vsense#branch
  end
  if idx = 6
    let cur = -v.xl6.vsense#branch
  end
  let cur = abs(cur)
  meas tran ramp_final avg cur from=18u to=19.9u
  meas tran release_final avg cur from=33u to=34u
  let ramp_bad = (abs(cur - ramp_final) gt 0.02 * ramp_final) * (time ge 10u) * (time le 19.9u)
  let release_bad = (abs(cur - release_final) gt 0.02 * release_final) * (time ge 30u)
  let ramp_last = vecmax(ramp_bad * (time - 10u))
  let release_last = vecmax(release_bad * (time - 30u))
  if ramp_final < 10u
    let ramp_last = 1e-3
  end
  if release_final < 10u
    let release_last = 1e-3
  end
  if ramp_last * 1e9 > ramp_ns
    let ramp_ns = ramp_last * 1e9
  end
  if release_last * 1e9 > release_ns
    let release_ns = release_last * 1e9
  end
  echo "load $&idx: ramp final $&ramp_final A, release final $&release_final A"
  let idx = idx + 1
end

* vcm, active and held
meas tran vcm_v avg v(vcm) from=18u to=19.9u
meas tran vcm_pd_v avg v(vcm) from=24u to=24.9u
meas tran vcm_up avg v(vcm) from=26.8u to=27u
meas tran vcm_down avg v(vcm) from=28.8u to=29u
meas tran pd_i avg i(vddb) from=24u to=24.9u
let vcm_leak_shift_mv = 1000 * max(abs(vcm_up - vcm_pd_v), abs(vcm_down - vcm_pd_v))
let pd_current_ua = abs(pd_i) * 1e6

echo "settle_ns = $&ramp_ns"
echo "settle_ns = $&release_ns"
print vcm_v
print vcm_pd_v
echo "vcm_leak_shift_mv = $&vcm_leak_shift_mv"
echo "pd_current_ua = $&pd_current_ua"
quit 0
.endc

.end
