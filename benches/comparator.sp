* Orceq comparator decisions at 1 and 4 mV with unequal input loads

.option num_threads=1
.param cm=0.75 period=32n

vdd vdd 0 {vdd}

* strobe: one 8 ns clock high in every 4-clock trial, through a kit buffer
vstrobe strobein 0 pulse(0 {vdd} 24n 0.1n 0.1n 7.9n {period})
xbuf clk strobein vdd 0 sg13g2_buf_1

* inputs: the sign sequence covers both flips and repeats
* The inputs load the comparator as in the calibrator: the replica's 2 pF unit on inp, the
* threshold's 2 kOhm and 216 fF on inn, so unequal kickback would show as offset.
vdiff diff 0 pwl(0 1m 32n 1m 32.2n -1m 64n -1m 64.2n 4m 96n 4m 96.2n -4m 128n -4m 128.2n -1m
+ 160n -1m 160.2n 1m 192n 1m 192.2n -4m 224n -4m 224.2n 4m 256n 4m 256.2n 1m 288n 1m 288.2n -1m 320n -1m)
bp sp 0 v={cm + v(diff)/2}
bn sn 0 v={cm - v(diff)/2}
rp sp inp 1k
cp inp 0 2p
rn sn inn 2k
cn inn 0 216f

* enabled as while calibrating
xen en vdd 0 sg13g2_tiehi
xdut inp inn clk en above vdd 0 comparator

* next stage, as in the top
xload held above vdd 0 sg13g2_buf_1

.control
set num_threads=1
save vdd clk above inp inn diff
tran 0.05n 340n 0 0.1n
meas tran supply find v(vdd) at=1n

* Read each held decision 20 ns after its strobe rises, while the comparator precharges.
let errors = 0
let trial = 0
while trial < 10
  let tread = 24n + trial * 32n + 20n
  let tin = 24n + trial * 32n
  let level = -1
  let sign = 0
  meas tran level find v(above) at=$&tread
  meas tran sign find v(diff) at=$&tin
  let want = sign gt 0
  let got = level gt supply / 2
  if level < 0
    let got = -1
  end
  if got ne want
    let errors = errors + 1
  end
  echo "trial $&trial: input $&sign V, above $&level V"
  let trial = trial + 1
end
echo "comparator_errors = $&errors"
quit 0
.endc

.end
