"""Stage loop gains, differential and common mode."""

import sys

from orceq import bench
from orceq.stageloop import LoopError, delta, figure_lines, k_step, stage_loops, stage_networks
from orceq.stagemodel import ModelError

WP1_MHZ = (4, 90, 120)
SETTINGS = [(kcode, 16) for kcode in range(8)] + [(7, 0), (7, 31)]

def deck(stages):
    lines = ["Orceq stage loop gains, differential and common mode", ".option num_threads=1", bench.includes()]
    lines += [bench.circuit("kbank"), bench.circuit("stage")]
    lines.append(stage_loops(stages))

    constants = []
    for s, stage in enumerate(stages):
        constants.append(f"let delta[{s}] = {delta(stage):.6g}")
        constants.append(f"let kstep[{s}] = {k_step(stage):.6g}")
        constants.append(f"let wp1[{s}] = {WP1_MHZ[s]}")
    settings = " ".join(str(i) for i in range(len(SETTINGS)))
    kcodes = "\n".join(f"let kcodes[{i}] = {kcode}\nlet ccodes[{i}] = {ccode}" for i, (kcode, ccode) in enumerate(SETTINGS))
    lines.append(f"""
.control
set num_threads=1
op
let supply = v(vdd)

* Keep the stage constants and worst figures in the operating-point plot
set base = $curplot
let delta = vector(3) * 0
let kstep = vector(3) * 0
let wp1 = vector(3) * 0
{chr(10).join(constants)}
let kcodes = vector({len(SETTINGS)}) * 0
let ccodes = vector({len(SETTINGS)}) * 0
{kcodes}
let cmworst = vector(3) * 0 + 999
let failed = 0

* Sweep k at mid capacitor code, then both capacitor ends at top k
foreach setting {settings}
  setplot $base
  let kcode = kcodes[$setting]
  let ccode = ccodes[$setting]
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
    let tv = -({{$dv}}.v(ampp$s) - {{$dv}}.v(ampn$s)) / ({{$dv}}.v(outp$s) - {{$dv}}.v(outn$s))
    let iab = -({{$di}}.i(vtp$s) - {{$di}}.i(vtn$s))
    let ti = -iab / (iab + 2)
    let t = (tv * ti - 1) / (tv + ti + 2)
    let tdb = db(t)
    let tph = 180 / pi * cph(t)

    * common-mode loop gain
    let tvc = -({{$cv}}.v(ampp$s) + {{$cv}}.v(ampn$s)) / ({{$cv}}.v(outp$s) + {{$cv}}.v(outn$s))
    let iabc = -(i(vtp$s) + i(vtn$s)) / 2
    let tic = -iabc / (iabc + 1)
    let tc = (tvc * tic - 1) / (tvc + tic + 2)
    let tcdb = db(tc)
    let tcph = 180 / pi * cph(tc)

    * open-loop gain and noise gain through the loaded feedback factor
    let beta = ({{$dv}}.v(sumn$s) - {{$dv}}.v(sump$s)) / ({{$dv}}.v(outp$s) - {{$dv}}.v(outn$s))
    let gainabs = abs(t / beta)
    let ngcurve = 1 / abs(beta)

    * Preset every figure so that a failed measure shows
    let phfirst = -999
    let phlast = -999
    let phcfirst = -999
    let phclast = -999
    let a200 = -1
    let fcross = -1
    let ngnet = -1
    meas ac phfirst find tph when tdb=0 fall=1
    meas ac phlast find tph when tdb=0 fall=last
    meas ac phcfirst find tcph when tcdb=0 fall=1
    meas ac phclast find tcph when tcdb=0 fall=last
    meas ac a200 find gainabs at=200e6

    * Read the noise gain as the largest 1/|beta| of the loaded network below the loop's
    * last unity crossing, so Cf, Cin and the disabled branches count where they raise it.
    meas ac fcross when tdb=0 fall=last
    if fcross > 0
      meas ac ngnet max ngcurve from=1e5 to=$&fcross
    end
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
    if ngnet < 1
      let bad = 1
    end
    set pmnow = "$&pm_deg"
    set cmnow = "$&cm_pm"
    set a200now = "$&a200"
    set ngnow = "$&ngnet"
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
    let ng_formula = 2 + (2 - dl) * (k - 1) / (1 - dl)
    let wt_mhz = $a200now * 200
    let ng_network = $ngnow
    let wt_over_ng_mhz = wt_mhz / ng_network
    let two_wp1_mhz = 2 * wp1[index]
    let pole_ratio = wt_over_ng_mhz / two_wp1_mhz
    let pole_ratio_formula = wt_mhz / ng_formula / two_wp1_mhz
    echo "stage $s, k code $&kcode, capacitor code $&ccode, k $&k, noise gain $&ng_network (formula $&ng_formula), wt $&wt_mhz MHz, common-mode margin $cmnow"
    echo "pm_deg = $pmnow"
    echo "ng_network = $&ng_network"
    echo "ng_formula = $&ng_formula"
    echo "wt_over_ng_mhz = $&wt_over_ng_mhz"
    echo "two_wp1_mhz = $&two_wp1_mhz"
    echo "pole_ratio = $&pole_ratio"
    echo "pole_ratio_formula = $&pole_ratio_formula"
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
""")
    return "\n".join(lines)


def main():
    stages = stage_networks(bench.circuit("equalizer"))
    print("stability: networks " + "; ".join(f"stage {s} {stage['cell']} rt={stage['rt']} cn={stage['cn']}"
                                             for s, stage in enumerate(stages, start=1)), file=sys.stderr)
    text = bench.run(deck(stages), "stability")
    printed = figure_lines(text)
    count = len(SETTINGS) * len(stages)
    for name, wanted in (("pm_deg", count), ("pole_ratio", count), ("cm_pm_deg", len(stages))):
        got = sum(1 for found, _ in printed if found == name)
        if got != wanted:
            raise bench.BenchError(f"the deck printed {got} values of {name}, {wanted} expected")
    for name, value in printed:
        if name in ("pm_deg", "cm_pm_deg", "pole_ratio", "pole_ratio_formula", "ng_network", "ng_formula", "wt_over_ng_mhz"):
            print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, LoopError, ModelError, OSError, ValueError) as error:
        print(f"stability: {error}", file=sys.stderr)
        sys.exit(1)
