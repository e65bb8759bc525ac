"""Differential loop margins of stages 2 and 3 around the drawn op-amp and CMFB."""

import sys

from orceq import bench
from orceq.bench import stage_parameters
from orceq.loop import CAPACITOR_CODES, K_CODES, LoopError, margins

# stages under test, as numbered in the equalizer
STAGES = (2, 3)


def network(stage):
    values = stage_parameters()[stage - 1]
    return " ".join(f"{key}={values[key]}" for key in ("ri", "ra", "rb", "rt", "cn", "cf"))


def deck():
    lines = ["Orceq loop margins of the drawn op-amp and CMFB", ".option num_threads=1", bench.includes()]
    lines += [f'.include "{bench.ROOT / "circuit" / name}.spice"' for name in ("kbank", "capbank", "stage", "bias")]
    lines.append(f".param vdd={bench.vdd()}")
    lines.append(f"""
* supplies
vdd vdd 0 {{vdd}}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {{vdd}}

* references for the stages under test and for stage 2's load
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss bias
xbiasl il1 il2 il3 il4 il5 il6 vcml pd pdb vdd vss bias
vib1 ib1 0 0
vib2 ib2 0 0
vil1 il1 0 0
vil2 il2 0 0
vil3 il3 0 0
vil4 il4 0 0
evcm vcmb 0 vcm 0 1

* codes
vk0 k0 0 0
vk1 k1 0 0
vk2 k2 0 0
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0

* stage 2, loaded by stage 3's input
xn2 vcmb vcmb sump2 sumn2 outp2 outn2 vcm k0 k1 k2 c0 c1 c2 c3 c4 pd pdb vdd vss stage_network {network(2)}
xa2 sumn2 sump2 ampp2 ampn2 cmc2 ib3 pd pdb pdl2 pdlb2 vdd vss opamp
xc2 outp2 outn2 vcm cmc2 ib4 pd pdb vdd vss cmfb
xl2 outp2 outn2 l2p l2n vcm k0 k1 k2 c0 c1 c2 c3 c4 il5 il6 pd pdb vdd vss stage {network(3)}
cl2p l2p vss 0.5p
cl2n l2n vss 0.5p

* stage 3, loaded by the ADC
xn3 vcmb vcmb sump3 sumn3 outp3 outn3 vcm k0 k1 k2 c0 c1 c2 c3 c4 pd pdb vdd vss stage_network {network(3)}
xa3 sumn3 sump3 ampp3 ampn3 cmc3 ib5 pd pdb pdl3 pdlb3 vdd vss opamp
xc3 outp3 outn3 vcm cmc3 ib6 pd pdb vdd vss cmfb
cl3p outp3 vss 0.5p
cl3n outn3 vss 0.5p

* Open each loop at the amplifier outputs for double injection
vtp2 outp2 ampp2 dc 0 ac 0
vtn2 outn2 ampn2 dc 0 ac 0
itp2 0 outp2 dc 0 ac 0
itn2 0 outn2 dc 0 ac 0
vtp3 outp3 ampp3 dc 0 ac 0
vtn3 outn3 ampn3 dc 0 ac 0
itp3 0 outp3 dc 0 ac 0
itn3 0 outn3 dc 0 ac 0

* Start each operating point near the working state
.nodeset v(outp2)=0.68 v(outn2)=0.68 v(ampp2)=0.68 v(ampn2)=0.68 v(sump2)=0.68 v(sumn2)=0.68 v(cmc2)=0.62
.nodeset v(outp3)=0.68 v(outn3)=0.68 v(ampp3)=0.68 v(ampn3)=0.68 v(sump3)=0.68 v(sumn3)=0.68 v(cmc3)=0.62
.nodeset v(l2p)=0.68 v(l2n)=0.68

.control
set num_threads=1
op
set base = $curplot
""")
    supply = bench.vdd()
    for c in CAPACITOR_CODES:
        for k in K_CODES:
            lines.append(f"\n* k code {k}, capacitor code {c}\nsetplot $base")
            for bit in range(3):
                lines.append(f"alter vk{bit} dc = {supply * (k >> bit & 1)}")
            for bit in range(5):
                lines.append(f"alter vc{bit} dc = {supply * (c >> bit & 1)}")
            lines += injection("vt", "it") + ["ac dec 20 1e5 2e10", "set dv = $curplot"]
            lines += injection("it", "vt") + ["ac dec 20 1e5 2e10", "set di = $curplot"]
            for stage in STAGES:
                lines.append(measure(stage, k, c))
            lines.append("destroy $dv $di")
    lines += ["quit 0", ".endc", ".end", ""]
    return "\n".join(lines)


def injection(on, off):
    """Alter lines that inject a differential signal through the on sources only."""
    lines = []
    for stage in STAGES:
        lines += [f"alter {off}p{stage} acmag=0", f"alter {off}n{stage} acmag=0",
                  f"alter {on}p{stage} acmag=1", f"alter {on}p{stage} acphase=0",
                  f"alter {on}n{stage} acmag=1", f"alter {on}n{stage} acphase=180"]
    return lines


def measure(stage, k, c):
    # Middlebrook's double injection, as in the stability bench; a failed measure keeps its preset
    return f"""setplot $di
let tv = -({{$dv}}.v(ampp{stage}) - {{$dv}}.v(ampn{stage})) / ({{$dv}}.v(outp{stage}) - {{$dv}}.v(outn{stage}))
let iab = -(i(vtp{stage}) - i(vtn{stage}))
let ti = -iab / (iab + 2)
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let phfirst = -999
let phlast = -999
let ugf = -1
let dcdb = -999
meas ac phfirst find tph when tdb=0 fall=1
meas ac phlast find tph when tdb=0 fall=last
meas ac ugf when tdb=0 fall=1
meas ac dcdb find tdb at=1e5
echo "RESULT {stage} {k} {c} $&phfirst $&phlast $&ugf $&dcdb"
"""


def main():
    print("loop: stages 2 and 3 around the extracted op-amp and CMFB", file=sys.stderr)
    text = bench.run(deck(), "loop")
    for line in margins(text):
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, LoopError) as error:
        sys.exit(f"loop: {error}")
