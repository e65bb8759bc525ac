* Orceq comparator decisions at 1 and 4 mV and input offset, with unequal input loads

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
+ 160n -1m 160.2n 1m 192n 1m 192.2n -4m 224n -4m 224.2n 4m 256n 4m 256.2n 1m 288n 1m 288.2n -1m 320n -1m 320.2n -2.5m)

* Then a staircase for the offset, one 0.1 mV step a trial with a 0.2 ns edge: up from
* -2.5 to +2.5 mV in trials 10 to 60, down to -2.5 mV in trials 61 to 110.
.func level(n) {n <= 50 ? -2.5e-3 + 1e-4 * n : 2.5e-3 - 1e-4 * (n - 50)}
.func step(t) {floor((t - 320e-9) / 32e-9)}
.func stair(t) {level(step(t) - 1) + (level(step(t)) - level(step(t) - 1)) * min((t - 320e-9 - 32e-9 * step(t)) / 0.2e-9, 1)}
bstair stair 0 v={time < 320.2e-9 ? v(diff) : stair(time)}
bp sp 0 v={cm + v(stair)/2}
bn sn 0 v={cm - v(stair)/2}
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
save vdd clk above inp inn diff stair
tran 0.05n 3.6u 0 0.1n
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

* Find where the decisions of each staircase turn, between two steps
let rise = 999
let fall = 999
let turns = 0
let last = -1
let trial = 10
while trial < 111
  let tread = 24n + trial * 32n + 20n
  let tin = 24n + trial * 32n
  let level = -1
  let input = 999
  meas tran level find v(above) at=$&tread
  meas tran input find v(stair) at=$&tin
  if level < 0
    echo "error: no decision read in trial $&trial"
    quit 1
  end
  if input > 900
    echo "error: no input read in trial $&trial"
    quit 1
  end
  let got = level gt supply / 2
  if trial = 10
    let last = got
  end
  if got ne last
    let turns = turns + 1
    if trial <= 60
      let rise = input - 0.05m
    else
      let fall = input + 0.05m
    end
  end
  let last = got
  let trial = trial + 1
end
if turns ne 2
  echo "error: the decisions turned $&turns times over the staircases, 2 expected"
  quit 1
end
if rise > 900
  echo "error: no turn on the rising staircase"
  quit 1
end
if fall > 900
  echo "error: no turn on the falling staircase"
  quit 1
end
let offset_signed_mv = (rise + fall) / 2 * 1000
let hysteresis_mv = (rise - fall) * 1000
let offset_mv = abs(offset_signed_mv)
echo "offset_signed_mv = $&offset_signed_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_mv = $&offset_mv"
quit 0
.endc

.end
