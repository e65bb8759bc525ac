* Orceq op-amp open loop in the stage-3 load

.option num_threads=1
.include ../circuit/kbank.spice
.include ../circuit/stage.spice

* supplies
vdd vdd 0 {vdd}
vdda vdda 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}

* reference and common mode
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss bias
vib3 ib3 0 0
vib4 ib4 0 0
vib5 ib5 0 0
vib6 ib6 0 0

* codes, k at 0 and capacitor at mid
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 {vdd}

* Drive the stage inputs from a buffered vcm
esp inp 0 vcm 0 1
esn inn 0 vcm 0 1
vsp inpa inp dc 0 ac 0
vsn inna inn dc 0 ac 0

* stage-3 network, ADC load
xnet inpa inna sump sumn outp outn vcm k0 k1 k2 c0 c1 c2 c3 c4 pd pdb vdd vss stage_network
+ ri=4k ra=2.8k rb=1.2k rt=2.333k cn=0.568p cf=50f
clp outp 0 0.5p
cln outn 0 0.5p

* amplifier and CMFB, inputs through probes for Cin
xamp ap an oap oan cmc ib1 pd pdb vdda vss opamp
xcmfb outp outn vcm cmc ib2 pd pdb vdda vss cmfb
vip sumn ap 0
vin sump an 0

* Open the loop at the amplifier outputs
vtp outp oap dc 0 ac 0
vtn outn oan dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

.control
set num_threads=1
op

* Inject differential voltage, then current
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=180
ac dec 40 1e5 2e10
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
alter itn acphase=180
ac dec 40 1e5 2e10

* Drive the stage input differentially for Cin
alter itp acmag=0
alter itn acmag=0
alter vsp acmag=0.5
alter vsn acmag=0.5
alter vsn acphase=180
ac dec 40 1e5 2e10

* loop gain by double injection
let tv = -(ac1.v(oap) - ac1.v(oan)) / (ac1.v(outp) - ac1.v(outn))
let iab = -(ac2.i(vtp) - ac2.i(vtn))
let ti = -iab / (iab + 2)
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)

* open-loop gain through the feedback factor
let beta = (ac1.v(ap) - ac1.v(an)) / (ac1.v(outp) - ac1.v(outn))
let gain = -t / beta
let gaindb = db(gain)
let gainabs = abs(gain)

* input capacitance per side
let yin = (i(vip) - i(vin)) / (v(sumn) - v(sump))
let cin = imag(yin) / (2 * pi * frequency)

* Preset every figure so that a failed measure shows
let ugf = -1
let a200 = -1
let fc = -1
let phc = -999
let cinf = -1
meas ac ugf when gaindb=0 fall=1
meas ac a200 find gainabs at=200e6
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac cinf find cin at=500e6

let failed = 0
if ugf < 0
  let failed = 1
end
if a200 < 0
  let failed = 1
end
if phc < -900
  let failed = 1
end
if cinf < 0
  let failed = 1
end
if failed > 0
  echo "error: a measure failed"
  quit 1
end

* report
let gbw_ghz = a200 * 0.2
let ugf_ghz = ugf / 1e9
let dc_gain_db = gaindb[0]
let own_pm_deg = 180 + phc
let cin_ff = cinf * 1e15
let tail_vds = op1.v(xamp.tail) - op1.v(xamp.foot)
let head_drop_mv = (op1.v(vdda) - op1.v(xamp.head)) * 1000
let foot_mv = op1.v(xamp.foot) * 1000
let idd_ma = (-op1.i(vdda) + 40e-6) * 1000
echo "gbw_ghz = $&gbw_ghz"
echo "ugf_ghz = $&ugf_ghz"
echo "dc_gain_db = $&dc_gain_db"
echo "own_pm_deg = $&own_pm_deg"
echo "cin_ff = $&cin_ff"
echo "tail_vds = $&tail_vds"
echo "head_drop_mv = $&head_drop_mv"
echo "foot_mv = $&foot_mv"
echo "idd_ma = $&idd_ma"
quit 0
.endc

.end
