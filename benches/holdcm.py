"""Held common mode at DC."""

import sys

from orceq import bench

K_CODES = bench.codes_100m()
ADC = "0.5p"
WIRE = "15f"


def deck(supply, code):
    stages = bench.stage_parameters()
    cells = bench.stage_cells()
    codes = " ".join(f"c{bit}" for bit in range(5))
    lines = ["Orceq held common mode at DC", ".option num_threads=1", bench.includes()]
    lines += [bench.circuit("kbank"), bench.circuit("stage")]
    lines.append(f"""
* supplies, one a stage so each stage's current shows
vdd0 vdd0 0 {supply}
vdd1 vdd1 0 {supply}
vdd2 vdd2 0 {supply}
vdd3 vdd3 0 {supply}
vss vss 0 0
vpd pd 0 0
epdb pdb 0 vdd0 pd 1

* reference and common mode
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd0 vss bias

* codes through kit tie cells
{bench.tie_lines("tc", [f"c{bit}" for bit in range(5)], code).replace(" vdd vss ", " vdd0 vss ")}

* inputs terminated to vcm through the line's 50 Ohm a side
evcm vcmb 0 vcm 0 1
rtp inp vcmb 50
rtn inn vcmb 50
""")
    nets = [("inp", "inn"), ("m1p", "m1n"), ("m2p", "m2n"), ("outp", "outn")]
    for number, (values, cell) in enumerate(zip(stages, cells), start=1):
        params = " ".join(f"{key}={value}" for key, value in values.items())
        ks = " ".join(f"k{number}_{bit}" for bit in range(3))
        (ip, inn), (op, on) = nets[number - 1], nets[number]
        load = ADC if number == 3 else WIRE
        lines.append(f"""* stage {number}
{bench.tie_lines(f"tk{number}", [f"k{number}_{bit}" for bit in range(3)], K_CODES[number - 1]).replace(" vdd vss ", " vdd0 vss ")}
xs{number} {ip} {inn} {op} {on} vcm {ks} {codes} ib{2 * number - 1} ib{2 * number} pd pdb vss vdd{number} vss {cell} {params}
cl{number}p {op} vss {load}
cl{number}n {on} vss {load}
.nodeset v({op})={0.6 * supply:.3f} v({on})={0.6 * supply:.3f} v(xs{number}.sump)={0.6 * supply:.3f} v(xs{number}.sumn)={0.6 * supply:.3f} v(xs{number}.cmc)={0.5 * supply:.3f}
""")

    # Held nodes: output pair and the series-capacitor pair of every unit branch, as common modes
    held = []
    for number in (1, 2, 3):
        op, on = nets[number]
        held.append((f"s{number}_out", f"(v({op}) + v({on})) / 2"))
        held += [(f"s{number}_top{weight}", f"(v(xs{number}.xnet.xkp.xb{weight}.top) + v(xs{number}.xnet.xkn.xb{weight}.top)) / 2")
                 for weight in (1, 2, 4)]
    deviations = "\n".join(f"let dev_{name} = abs({expression} - ({expression.replace('v(', 'op1.v(')})) * 1000\n"
                           f"if dev_{name} > held_dc_mv\n  let held_dc_mv = dev_{name}\nend" for name, expression in held)
    report = []
    for number in (1, 2, 3):
        op, on = nets[number]
        report.append(f"""let cm{number} = (v({op}) + v({on})) / 2
let stage{number}_cm_offset_mv = (cm{number} - v(vcm)) * 1000
let stage{number}_idd_ma = -i(vdd{number}) * 1000
let stage{number}_tail_vds_mv = (v(xs{number}.xamp.tail) - v(xs{number}.xamp.foot)) * 1000
let stage{number}_cmfb_tail_vds_mv = (v(xs{number}.xcm.tail) - v(xs{number}.xcm.foot)) * 1000
echo "stage{number}_cm_offset_mv = $&stage{number}_cm_offset_mv"
echo "stage{number}_idd_ma = $&stage{number}_idd_ma"
echo "stage{number}_tail_vds_mv = $&stage{number}_tail_vds_mv"
echo "stage{number}_cmfb_tail_vds_mv = $&stage{number}_cmfb_tail_vds_mv\"""")
    lines.append(f"""
.control
set num_threads=1

* active state
op
let vcm_active_mv = v(vcm) * 1000
let follower_offset_mv = (v(vcm) - v(xbias.vref)) * 1000
echo "vcm_active_mv = $&vcm_active_mv"
echo "follower_offset_mv = $&follower_offset_mv"
{chr(10).join(report)}

* power-down, codes held
* pdb follows pd through epdb. Altered as a second source, it left some samples without
* a power-down point ("timestep too small" at the reference core).
alter vpd dc={supply}
op
let held_dc_mv = 0
{deviations}
let pd_ua = -(i(vdd0) + i(vdd1) + i(vdd2) + i(vdd3)) * 1e6
echo "held_dc_mv = $&held_dc_mv"
echo "pd_dc_ua = $&pd_ua"
.endc
.end
""")
    return "\n".join(lines)


def main():
    supply = bench.vdd()

    # calibrate as at power-on
    print("holdcm: calibration transient", file=sys.stderr)
    code = bench.calibrate()
    print(f"code_calibrated = {code}")

    # operating points at the calibrated code
    print(f"holdcm: active and power-down operating points at code {code}", file=sys.stderr)
    found = bench.figures(bench.run(deck(supply, code), "holdcm"))
    names = ["vcm_active_mv", "follower_offset_mv", "held_dc_mv", "pd_dc_ua"]
    names += [f"stage{number}_{kind}" for number in (1, 2, 3)
              for kind in ("cm_offset_mv", "idd_ma", "tail_vds_mv", "cmfb_tail_vds_mv")]
    for name in names:
        if name not in found:
            raise bench.BenchError(f"the deck printed no {name}")
        print(f"{name} = {found[name]:.4g}")
    for number in (1, 2, 3):
        for kind in ("tail_vds_mv", "cmfb_tail_vds_mv"):
            print(f"tail_vds_mv = {found[f'stage{number}_{kind}']:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, OSError, ValueError) as error:
        print(f"holdcm: {error}", file=sys.stderr)
        sys.exit(1)
