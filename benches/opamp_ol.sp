* Orceq op-amp open loop in the stage-3 load

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.option num_threads=1
.param vdd=1.2 vcm=0.68 cf=40f

.include ../circuit/opamp.spice
.include ../circuit/cmfb.spice

* supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
vcm vcm 0 {vcm}
iamp vdd ibamp 20u
icmfb vdd ibcmfb 20u

* op-amp and CMFB
xamp ap an oap oan cmc ibamp pd pdb vdd vss opamp
xcmfb outp outn vcm cmc ibcmfb pd pdb vdd vss cmfb

* Probe the op-amp inputs for Cin
vip sump ap 0
vin sumn an 0

* stage inputs held at vcm
vsp inp vcm dc 0 ac 0
vsn inn vcm dc 0 ac 0

* stage-3 network at code 0
rip inp sumn 4k
rin inn sump 4k
rap sumn tp 2.8k
ran sump tn 2.8k
rbp tp outp 1.2k
rbn tn outn 1.2k
cfp outp sumn {cf}
cfn outn sump {cf}
clp outp 0 0.5p
cln outn 0 0.5p

* Break the loop at the op-amp outputs for Middlebrook injection
vtp outp oap dc 0 ac 0
vtn outn oan dc 0 ac 0
itp 0 outp dc 0 ac 0
itn 0 outn dc 0 ac 0

.control
set num_threads=1
* operating point
op

* Run the four injections, differential then common mode
alter vtp acmag=1
alter vtp acphase=0
alter vtn acmag=1
alter vtn acphase=180
ac dec 40 1e4 2e10
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itp acphase=0
alter itn acmag=1
alter itn acphase=180
ac dec 40 1e4 2e10
alter itp acmag=0
alter itn acmag=0
alter vtp acmag=1
alter vtn acmag=1
alter vtn acphase=0
ac dec 40 1e4 2e10
alter vtp acmag=0
alter vtn acmag=0
alter itp acmag=1
alter itn acmag=1
alter itn acphase=0
ac dec 40 1e4 2e10

* Drive the stage input differentially for Cin
alter itp acmag=0
alter itn acmag=0
alter vsp acmag=0.5
alter vsp acphase=0
alter vsn acmag=0.5
alter vsn acphase=180
ac dec 40 1e4 2e10

* differential loop gain and open-loop gain
let tv = -(ac1.v(oap) - ac1.v(oan)) / (ac1.v(outp) - ac1.v(outn))
let iab = -(ac2.i(vtp) - ac2.i(vtn))
let ti = -iab / (iab + 2)
let t = (tv * ti - 1) / (tv + ti + 2)
let beta = (ac1.v(ap) - ac1.v(an)) / (ac1.v(outp) - ac1.v(outn))
let gain = -t / beta
let tdb = db(t)
let tph = 180 / pi * cph(t)
let gaindb = db(gain)

* common-mode loop gain
let tvc = -(ac3.v(oap) + ac3.v(oan)) / (ac3.v(outp) + ac3.v(outn))
let iabc = -(ac4.i(vtp) + ac4.i(vtn)) / 2
let tic = -iabc / (iabc + 1)
let tc = (tvc * tic - 1) / (tvc + tic + 2)
let tcdb = db(tc)
let tcph = 180 / pi * cph(tc)

* input capacitance per side
let yin = (i(vip) - i(vin)) / (v(sump) - v(sumn))
let cin = imag(yin) / (2 * pi * frequency)

* Preset every figure so that a failed measure shows
let ugf = -1
let fc = -1
let phc = -999
let fcc = -1
let phcc = -999
let cinf = -1
meas ac ugf when gaindb=0 fall=1
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
meas ac fcc when tcdb=0 fall=1
meas ac phcc find tcph when tcdb=0 fall=1
meas ac cinf find cin at=500e6

let failed = 0
if ugf < 0
  let failed = 1
end
if phc < -900
  let failed = 1
end
if phcc < -900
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
let tail_vds = op1.v(xamp.tail)
let idd_ma = -op1.i(vdd) * 1000
let ugf_ghz = ugf / 1e9
let dc_gain_db = gaindb[0]
let pm_deg = 180 + phc
let cm_pm_deg = 180 + phcc
let cin_ff = cinf * 1e15
echo "ugf_ghz = $&ugf_ghz"
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "tail_vds = $&tail_vds"
echo "cin_ff = $&cin_ff"
echo "idd_ma = $&idd_ma"
quit 0
.endc

.end
