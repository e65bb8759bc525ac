* Orceq stage loop gains, differential and common mode

.option num_threads=1
.include ../circuit/kbank.spice
.include ../circuit/stage.spice

* supplies
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}

* references for the stages under test and for their loads
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss bias
xbiasl il1 il2 il3 il4 il5 il6 vcml pd pdb vdd vss bias
vil5 il5 0 0
vil6 il6 0 0

* codes, set by the control block
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

* Drive the inputs from a buffered vcm, stage 1 through the termination
evcm vcmb 0 vcm 0 1
rt1p i1p vcmb 50
rt1n i1n vcmb 50

* stage 1, loaded by stage 2
xn1 i1p i1n sump1 sumn1 outp1 outn1 vcm k0 k1 k2 c0 c1 c2 c3 c4 pd pdb vdd vss stage_network
+ ri=16k ra=8k rb=8k rt=11.43k cn=3.48p cf=50f
xa1 sumn1 sump1 ampp1 ampn1 cmc1 ib1 pd pdb vdd vss opamp_q
xc1 outp1 outn1 vcm cmc1 ib2 pd pdb vdd vss cmfb_q
xl1 outp1 outn1 l1p l1n vcm vss vss vss c0 c1 c2 c3 c4 il1 il2 pd pdb vdd vss stage
+ ri=4k ra=2.8k rb=1.2k rt=1.68k cn=1.053p cf=50f
cw1p outp1 vss 15f
cw1n outn1 vss 15f

* stage 2, loaded by stage 3
xn2 vcmb vcmb sump2 sumn2 outp2 outn2 vcm k0 k1 k2 c0 c1 c2 c3 c4 pd pdb vdd vss stage_network
+ ri=4k ra=2.8k rb=1.2k rt=1.68k cn=1.053p cf=50f
xa2 sumn2 sump2 ampp2 ampn2 cmc2 ib3 pd pdb vdd vss opamp
xc2 outp2 outn2 vcm cmc2 ib4 pd pdb vdd vss cmfb
xl2 outp2 outn2 l2p l2n vcm vss vss vss c0 c1 c2 c3 c4 il3 il4 pd pdb vdd vss stage
+ ri=4k ra=2.8k rb=1.2k rt=2.333k cn=0.568p cf=50f
cw2p outp2 vss 15f
cw2n outn2 vss 15f

* stage 3, loaded by the ADC
xn3 vcmb vcmb sump3 sumn3 outp3 outn3 vcm k0 k1 k2 c0 c1 c2 c3 c4 pd pdb vdd vss stage_network
+ ri=4k ra=2.8k rb=1.2k rt=2.333k cn=0.568p cf=50f
xa3 sumn3 sump3 ampp3 ampn3 cmc3 ib5 pd pdb vdd vss opamp
xc3 outp3 outn3 vcm cmc3 ib6 pd pdb vdd vss cmfb
cl3p outp3 vss 0.5p
cl3n outn3 vss 0.5p

* Open each loop at the amplifier outputs for double injection
vtp1 outp1 ampp1 dc 0 ac 0
vtn1 outn1 ampn1 dc 0 ac 0
itp1 0 outp1 dc 0 ac 0
itn1 0 outn1 dc 0 ac 0
vtp2 outp2 ampp2 dc 0 ac 0
vtn2 outn2 ampn2 dc 0 ac 0
itp2 0 outp2 dc 0 ac 0
itn2 0 outn2 dc 0 ac 0
vtp3 outp3 ampp3 dc 0 ac 0
vtn3 outn3 ampn3 dc 0 ac 0
itp3 0 outp3 dc 0 ac 0
itn3 0 outn3 dc 0 ac 0

* Start each operating point near the working state.
* Without a guess ngspice falls back to a transient start-up for every analysis.
.nodeset v(outp1)=0.68 v(outn1)=0.68 v(ampp1)=0.68 v(ampn1)=0.68 v(sump1)=0.68 v(sumn1)=0.68 v(cmc1)=0.62 v(xa1.x1p)=0.6 v(xa1.x1n)=0.6 v(xa1.tail)=0.16
.nodeset v(outp2)=0.68 v(outn2)=0.68 v(ampp2)=0.68 v(ampn2)=0.68 v(sump2)=0.68 v(sumn2)=0.68 v(cmc2)=0.62 v(xa2.x1p)=0.6 v(xa2.x1n)=0.6 v(xa2.tail)=0.16
.nodeset v(outp3)=0.68 v(outn3)=0.68 v(ampp3)=0.68 v(ampn3)=0.68 v(sump3)=0.68 v(sumn3)=0.68 v(cmc3)=0.62 v(xa3.x1p)=0.6 v(xa3.x1n)=0.6 v(xa3.tail)=0.16
.nodeset v(l1p)=0.68 v(l1n)=0.68 v(xl1.sump)=0.68 v(xl1.sumn)=0.68 v(xl1.cmc)=0.62 v(xl1.xamp.x1p)=0.6 v(xl1.xamp.x1n)=0.6 v(xl1.xamp.tail)=0.16
.nodeset v(l2p)=0.68 v(l2n)=0.68 v(xl2.sump)=0.68 v(xl2.sumn)=0.68 v(xl2.cmc)=0.62 v(xl2.xamp.x1p)=0.6 v(xl2.xamp.x1n)=0.6 v(xl2.xamp.tail)=0.16

.control
set num_threads=1
op
let supply = v(vdd)

* Keep the stage constants and worst figures in the operating-point plot
set base = $curplot
let delta = vector(3) * 0 + 0.3
let delta[0] = 0.5
let kstep = vector(3) * 0
let kstep[0] = 4e3 / 11.43e3
let kstep[1] = 840 / 1.68e3
let kstep[2] = 840 / 2.333e3
let wp1 = vector(3) * 0
let wp1[0] = 4
let wp1[1] = 90
let wp1[2] = 120
let cmworst = vector(3) * 0 + 999
let failed = 0

* Sweep k at mid capacitor code, then both capacitor ends at top k
foreach setting 0 1 2 3 4 5 6 7 8 9
  setplot $base
  let kcode = $setting
  if $setting > 7
    let kcode = 7
  end
  let ccode = 16
  if $setting = 8
    let ccode = 0
  end
  if $setting = 9
    let ccode = 31
  end
  let level = (kcode % 2) * supply
  alter vk0 dc = $&level
  let level = (floor(kcode / 2) % 2) * supply
  alter vk1 dc = $&level
  let level = (floor(kcode / 4)) * supply
  alter vk2 dc = $&level
  let level = (ccode % 2) * supply
  alter vc0 dc = $&level
  let level = (floor(ccode / 2) % 2) * supply
  alter vc1 dc = $&level
  let level = (floor(ccode / 4) % 2) * supply
  alter vc2 dc = $&level
  let level = (floor(ccode / 8) % 2) * supply
  alter vc3 dc = $&level
  let level = (floor(ccode / 16)) * supply
  alter vc4 dc = $&level

  * Inject differential voltage
  foreach s 1 2 3
    alter itp$s acmag=0
    alter itn$s acmag=0
    alter vtp$s acmag=1
    alter vtp$s acphase=0
    alter vtn$s acmag=1
    alter vtn$s acphase=180
  end
  ac dec 20 1e5 2e10
  set dv = $curplot

  * Inject differential current
  foreach s 1 2 3
    alter vtp$s acmag=0
    alter vtn$s acmag=0
    alter itp$s acmag=1
    alter itp$s acphase=0
    alter itn$s acmag=1
    alter itn$s acphase=180
  end
  ac dec 20 1e5 2e10
  set di = $curplot

  * Inject common-mode voltage
  foreach s 1 2 3
    alter itp$s acmag=0
    alter itn$s acmag=0
    alter vtp$s acmag=1
    alter vtn$s acmag=1
    alter vtn$s acphase=0
  end
  ac dec 20 1e5 2e10
  set cv = $curplot

  * Inject common-mode current
  foreach s 1 2 3
    alter vtp$s acmag=0
    alter vtn$s acmag=0
    alter itp$s acmag=1
    alter itn$s acmag=1
    alter itn$s acphase=0
  end
  ac dec 20 1e5 2e10
  set ci = $curplot

  foreach s 1 2 3
    setplot $ci

    * differential loop gain by double injection
    let tv = -({$dv}.v(ampp$s) - {$dv}.v(ampn$s)) / ({$dv}.v(outp$s) - {$dv}.v(outn$s))
    let iab = -({$di}.i(vtp$s) - {$di}.i(vtn$s))
    let ti = -iab / (iab + 2)
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)

    * common-mode loop gain
    let tvc = -({$cv}.v(ampp$s) + {$cv}.v(ampn$s)) / ({$cv}.v(outp$s) + {$cv}.v(outn$s))
    let iabc = -(i(vtp$s) + i(vtn$s)) / 2
    let tic = -iabc / (iabc + 1)
    let tc = (tvc * tic - 1) / (tvc + tic + 2)
    let tcdb = db(tc)
    let tcph = 180 / pi * cph(tc)

    * open-loop gain through the feedback factor
    let beta = ({$dv}.v(sumn$s) - {$dv}.v(sump$s)) / ({$dv}.v(outp$s) - {$dv}.v(outn$s))
    let gainabs = abs(t / beta)

    * Preset every figure so that a failed measure shows
    let phfirst = -999
    let phlast = -999
    let phcfirst = -999
    let phclast = -999
    let a200 = -1
    meas ac phfirst find tph when tdb=0 fall=1
    meas ac phlast find tph when tdb=0 fall=last
    meas ac phcfirst find tcph when tcdb=0 fall=1
    meas ac phclast find tcph when tcdb=0 fall=last
    meas ac a200 find gainabs at=200e6
    * Take the margin as the angle from -180 deg at the worse crossing
    let pm_deg = 180 - abs(phfirst - 360 * floor((phfirst + 180) / 360))
    let pmlast = 180 - abs(phlast - 360 * floor((phlast + 180) / 360))
    if pmlast < pm_deg
      let pm_deg = pmlast
    end
    let cm_pm = 180 - abs(phcfirst - 360 * floor((phcfirst + 180) / 360))
    let cmlast = 180 - abs(phclast - 360 * floor((phclast + 180) / 360))
    if cmlast < cm_pm
      let cm_pm = cmlast
    end
    let bad = 0
    if phfirst < -900
      let bad = 1
    end
    if phcfirst < -900
      let bad = 1
    end
    if a200 < 0
      let bad = 1
    end
    set pmnow = "$&pm_deg"
    set cmnow = "$&cm_pm"
    set a200now = "$&a200"
    set badnow = "$&bad"

    * report this stage and code
    setplot $base
    let index = $s - 1
    let failed = failed + $badnow
    if $cmnow < cmworst[index]
      let cmworst[index] = $cmnow
    end
    let k = 1 + kcode * kstep[index]
    let dl = delta[index]
    let ng = 2 + (2 - dl) * (k - 1) / (1 - dl)
    let wt_over_ng_mhz = $a200now * 200 / ng
    let two_wp1_mhz = 2 * wp1[index]
    echo "stage $s, k code $&kcode, capacitor code $&ccode, k $&k, noise gain $&ng, common-mode margin $cmnow"
    echo "pm_deg = $pmnow"
    echo "wt_over_ng_mhz = $&wt_over_ng_mhz"
    echo "two_wp1_mhz = $&two_wp1_mhz"
  end
  destroy $dv $di $cv $ci
end

* worst common-mode margin of each stage
setplot $base
if failed > 0
  echo "error: a measure failed"
  quit 1
end
foreach s 1 2 3
  let cm_pm_deg = cmworst[$s - 1]
  echo "stage $s worst over the codes"
  echo "cm_pm_deg = $&cm_pm_deg"
end
quit 0
.endc

.end
