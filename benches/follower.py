"""vcm follower loop gain."""

import os
import sys
from pathlib import Path

import numpy as np

from orceq import bench
from orceq.datafile import DataError, read_wrdata
from orceq.stageloop import LoopError, phase_margin

K_CODES = bench.codes_100m()
ADC = "0.5p"


def open_bias(netlist):
    """The corner's bias cell as bias_open, with the follower's feedback gate on its own port vfb."""
    lines = netlist.splitlines()
    starts = [i for i, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", "bias"]]
    if len(starts) != 1:
        raise bench.BenchError(f"the netlist holds {len(starts)} bias cells, 1 expected")
    start = starts[0]
    end = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if end is None:
        raise bench.BenchError("the bias cell has no .ends")
    cell = lines[start:end + 1]
    header = cell[0].split()
    if "vcm" not in header or any(line.startswith("+") for line in cell[1:2]):
        raise bench.BenchError(f"unexpected bias header: {cell[0]}")
    cell[0] = " ".join([".subckt", "bias_open"] + header[2:] + ["vfb"])
    found = 0
    for i, line in enumerate(cell):
        words = line.split()
        if words and words[0].lower() == "xb1":
            if words[2].lower() != "vcm":
                raise bench.BenchError(f"the follower's feedback device does not sense vcm: {line}")
            words[2] = "vfb"
            cell[i] = " ".join(words)
            found += 1
    if found != 1:
        raise bench.BenchError(f"found {found} follower feedback devices xb1, 1 expected")
    cell[-1] = ".ends bias_open"
    return "\n".join(cell)


def deck(supply, netlist, code):
    codes = " ".join(f"c{bit}" for bit in range(5))
    ks = " ".join(f"k{stage}_{bit}" for stage in (1, 2, 3) for bit in range(3))
    ties = [bench.tie_lines("tc", [f"c{bit}" for bit in range(5)], code)]
    ties += [bench.tie_lines(f"tk{stage}", [f"k{stage}_{bit}" for bit in range(3)], K_CODES[stage - 1]) for stage in (1, 2, 3)]
    nodesets = []
    for name in ("inp", "inn", "xeq.m1p", "xeq.m1n", "xeq.m2p", "xeq.m2n", "outp", "outn"):
        nodesets.append(f"v({name})={0.6 * supply:.3f}")
    for stage in (1, 2, 3):
        nodesets += [f"v(xeq.xs{stage}.sump)={0.6 * supply:.3f}", f"v(xeq.xs{stage}.sumn)={0.6 * supply:.3f}",
                     f"v(xeq.xs{stage}.cmc)={0.5 * supply:.3f}"]
    lines = ["Orceq vcm follower loop gain", ".option num_threads=1", bench.includes()]
    lines += [open_bias(netlist), bench.circuit("kbank"), bench.circuit("stage"), bench.circuit("equalizer")]
    lines.append(f"""
* supplies
vdd vdd 0 {supply}
vss vss 0 0
vpd pd 0 0
vpdb pdb 0 {supply}

* reference with the follower opened at its feedback gate
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss vfb bias_open
vinj vfb vcm dc 0 ac 0
iinj 0 vcm dc 0 ac 0

* codes through kit tie cells
{chr(10).join(ties)}

* equalizer loading vcm, inputs terminated on vcm by the line's 50 Ohm a side
rtp inp vcm 50
rtn inn vcm 50
xeq inp inn outp outn vcm {ks} {codes} ib1 ib2 ib3 ib4 ib5 ib6 pd pdb vss vdd vss equalizer
clp outp vss {ADC}
cln outn vss {ADC}
.nodeset {" ".join(nodesets)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vcm_mv = v(vcm) * 1000
let feedback_mv = v(vfb) * 1000
echo "vcm_mv = $&vcm_mv"
echo "feedback_mv = $&feedback_mv"

* Inject voltage, then current
alter vinj acmag=1
ac dec 40 1e3 1e10
alter vinj acmag=0
alter iinj acmag=1
ac dec 40 1e3 1e10

* Write both injections for the loop gain
let tv = -ac1.v(vcm) / ac1.v(vfb)
let ir = -i(vinj)
let ti = (1 - ir) / ir
let tvre = real(tv)
let tvim = imag(tv)
let tire = real(ti)
let tiim = imag(ti)
wrdata follower.dat tvre tvim tire tiim
.endc
.end
""")
    return "\n".join(lines)


def loop_gain(path):
    """Loop gain from the two injections' return ratios, by Middlebrook's formula."""
    names, columns = read_wrdata(path)
    wanted = ["tvre", "tvim", "tire", "tiim"]
    if names[1:] != wanted:
        raise DataError(f"{path}: columns {names}, expected the frequency and {wanted}")
    tv = columns[1] + 1j * columns[2]
    ti = columns[3] + 1j * columns[4]
    return columns[0], (tv * ti - 1) / (tv + ti + 2)


def main():
    supply = bench.vdd()
    try:
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    except KeyError:
        raise bench.BenchError("SIGNOFF_NETLIST is not set: run this bench through signoff") from None

    # calibrate as at power-on
    print("follower: calibration transient", file=sys.stderr)
    code = bench.calibrate()
    print(f"code_calibrated = {code}")

    # loop gain at the calibrated code
    print(f"follower: loop opened at the feedback gate, equalizer at k codes {K_CODES} and code {code} on vcm", file=sys.stderr)
    found = bench.figures(bench.run(deck(supply, netlist, code), "follower"))
    for name in ("vcm_mv", "feedback_mv"):
        if name not in found:
            raise bench.BenchError(f"the deck printed no {name}")
    if abs(found["vcm_mv"] - found["feedback_mv"]) > 0.01:
        raise bench.BenchError("the injection moved the operating point")
    freq, gain = loop_gain(bench.folder() / "follower.dat")
    margin, crossing = phase_margin(freq, gain)
    print(f"vcm_mv = {found['vcm_mv']:.2f}")
    print(f"dc_loop_gain_db = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"crossing_mhz = {crossing / 1e6:.4g}")
    print(f"pm_deg = {margin:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, DataError, LoopError, OSError, ValueError) as error:
        print(f"follower: {error}", file=sys.stderr)
        sys.exit(1)
