"""Op-amp open loop in each stage's network and load."""

import sys

from orceq import bench
from orceq.stageloop import CELLS, LoopError, figure_lines, stage_loops, stage_networks
from orceq.stagemodel import logical_lines

TAIL = "xm0"


def tail_device(cell):
    """The tail device line of a schematic cell, as name, model and size words."""
    for line in logical_lines(bench.circuit(cell)):
        words = line.split()
        if words[0].lower() == TAIL:
            if words[1:4] != ["tail", "ib", "foot"]:
                raise bench.BenchError(f"{cell}: {TAIL} is not the tail between tail, ib and foot: {line}")
            return words[5], " ".join(words[6:])
    raise bench.BenchError(f"{cell}: no tail device {TAIL}")


def replicas(stages):
    """Bench-side copies of every tail device, held at the tail's own node voltages.

    The extraction renumbers the drawn cells' devices, so their operating points can't be read
    by name. A copy with the same size and the same gate, drain and source voltages (buffered,
    so nothing loads the circuit) has the same current and Vdsat.
    """
    lines = []
    for s, stage in enumerate(stages, start=1):
        for side, instance, bias in (("a", f"xa{s}", f"ib{2 * s - 1}"), ("c", f"xc{s}", f"ib{2 * s}")):
            model, size = tail_device(CELLS[stage["cell"]][0 if side == "a" else 1])
            name = f"{s}{side}"
            lines.append(f"* tail copy of {instance}")
            lines.append(f"eg{name} g{name} 0 {bias} 0 1")
            lines.append(f"ed{name} d{name} 0 {instance}.tail 0 1")
            lines.append(f"es{name} s{name} 0 {instance}.foot 0 1")
            lines.append(f"xr{name} d{name} g{name} s{name} vss {model} {size}")
    return "\n".join(lines)


def report(s, stage):
    full = stage["cell"] == "stage"
    gbw = "gbw_ghz" if full else "gbw_q_ghz"
    lines = [f"""
* stage {s}: loop gain by double injection
let tv = -(ac1.v(ampp{s}) - ac1.v(ampn{s})) / (ac1.v(outp{s}) - ac1.v(outn{s}))
let iab = -(ac2.i(vtp{s}) - ac2.i(vtn{s}))
let ti = -iab / (iab + 2)
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)

* stage {s}: open-loop gain through the feedback factor
let beta = (ac1.v(ap{s}) - ac1.v(an{s})) / (ac1.v(outp{s}) - ac1.v(outn{s}))
let gain = -t / beta
let gaindb = db(gain)
let gainabs = abs(gain)

* stage {s}: input capacitance per side
let yin = (ac3.i(vip{s}) - ac3.i(vin{s})) / (ac3.v(sumn{s}) - ac3.v(sump{s}))
let cin = imag(yin) / (2 * pi * real(frequency))

* stage {s}: preset every figure so that a failed measure shows
let ugf = -1
let a200 = -1
let phc = -999
let cinf = -1
meas ac ugf when gaindb=0 fall=1
meas ac a200 find gainabs at=200e6
meas ac phc find tph when tdb=0 fall=1
meas ac cinf find cin at=500e6
if ugf < 0
  let failed = failed + 1
end
if a200 < 0
  let failed = failed + 1
end
if phc < -900
  let failed = failed + 1
end
if cinf < 0
  let failed = failed + 1
end
let {gbw} = a200 * 0.2
let ugf_ghz = ugf / 1e9
let dc_gain_db = gaindb[0]
let own_pm_deg = 180 - abs(phc - 360 * floor((phc + 180) / 360))
let cin_ff = cinf * 1e15
echo "stage {s}, {stage['cell']}"
echo "{gbw} = $&{gbw}"
echo "ugf_ghz = $&ugf_ghz"
echo "dc_gain_db = $&dc_gain_db"
echo "own_pm_deg = $&own_pm_deg"
echo "cin_ff = $&cin_ff"
"""]
    for side, instance, label in (("a", f"xa{s}", "tail"), ("c", f"xc{s}", "cmfb_tail")):
        name = f"{s}{side}"
        lines.append(f"""* stage {s}: {label} Vds - Vdsat from its copy
let vds = op1.v({instance}.tail) - op1.v({instance}.foot)
let vdsat = op1.@n.xr{name}.nsg13_lv_nmos[vdss]
let copy_ua = op1.@n.xr{name}.nsg13_lv_nmos[ids] * 1e6
let stage{s}_{label}_margin_mv = (vds - vdsat) * 1000
let stage{s}_{label}_vdsat_mv = vdsat * 1000
echo "stage{s}_{label}_ua = $&copy_ua"
echo "stage{s}_{label}_vdsat_mv = $&stage{s}_{label}_vdsat_mv"
echo "stage{s}_{label}_margin_mv = $&stage{s}_{label}_margin_mv"
echo "tail_margin_mv = $&stage{s}_{label}_margin_mv\"""")
        if not full:
            # The quarter cells stay schematic, so their own device checks the copy.
            lines.append(f"""let own = op1.@n.{instance}.xm0.nsg13_lv_nmos[vdss]
if abs(own - vdsat) > 1e-3
  echo "error: the tail copy of {instance} reads Vdsat $&vdsat V against its own $&own V"
  quit 1
end""")
    return "\n".join(lines)


def deck(stages):
    lines = ["Orceq op-amp open loop in each stage", ".option num_threads=1", bench.includes()]
    lines += [bench.circuit("kbank"), bench.circuit("stage"), stage_loops(stages), replicas(stages)]
    drives = "\n".join(f"alter vsp{s} acmag=0.5\nalter vsn{s} acmag=0.5\nalter vsn{s} acphase=180" for s in (1, 2, 3))
    volts = "\n".join(f"alter vtp{s} acmag=1\nalter vtn{s} acmag=1\nalter vtn{s} acphase=180" for s in (1, 2, 3))
    amps = "\n".join(f"alter vtp{s} acmag=0\nalter vtn{s} acmag=0\nalter itp{s} acmag=1\nalter itn{s} acmag=1\nalter itn{s} acphase=180"
                     for s in (1, 2, 3))
    quiet = "\n".join(f"alter itp{s} acmag=0\nalter itn{s} acmag=0" for s in (1, 2, 3))
    lines.append(f"""
.control
set num_threads=1

* k code 0, capacitor code 16
alter vc4 dc={bench.vdd()}
op

* Inject differential voltage, then current
{volts}
ac dec 40 1e5 2e10
{amps}
ac dec 40 1e5 2e10

* Drive the stage inputs differentially for Cin
{quiet}
{drives}
ac dec 40 1e5 2e10
let failed = 0
{chr(10).join(report(s, stage) for s, stage in enumerate(stages, start=1))}
if failed > 0
  echo "error: $&failed measures failed"
  quit 1
end
quit 0
.endc
.end
""")
    return "\n".join(lines)


def main():
    stages = stage_networks(bench.circuit("equalizer"))
    print("opamp: loops of the three stages opened at k code 0, capacitor code 16", file=sys.stderr)
    text = bench.run(deck(stages), "opamp")
    printed = figure_lines(text)
    wanted = {"gbw_ghz": 2, "gbw_q_ghz": 1, "dc_gain_db": 3, "cin_ff": 3, "own_pm_deg": 3, "tail_margin_mv": 6}
    wanted.update({f"stage{s}_{label}_margin_mv": 1 for s in (1, 2, 3) for label in ("tail", "cmfb_tail")})
    for name, count in wanted.items():
        got = sum(1 for found, _ in printed if found == name)
        if got != count:
            raise bench.BenchError(f"the deck printed {got} values of {name}, {count} expected")
    for name, value in printed:
        if name in wanted or name.endswith(("_ua", "_vdsat_mv")) or name == "ugf_ghz":
            print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, LoopError, OSError, ValueError) as error:
        print(f"opamp: {error}", file=sys.stderr)
        sys.exit(1)
