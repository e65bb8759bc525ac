"""Orceq flatness and boost bench."""

import sys

import numpy as np

from orceq import bench
from orceq.datafile import read_ratio
from orceq.response import boost_db, ripple_db, shelf_db

AC_CIRCUITS = ("equalizer", "stage", "kbank")
CODES_100M = bench.codes_100m()
TOP_CODE = 7
POLES = (4e6, 90e6, 120e6)

AC_DECK = """Orceq response at tied codes
.option num_threads=1
{includes}
{circuits}
.param vdd={vdd}

* supply and reference
vsup vdd 0 {vdd}
vgnd vss 0 0
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss bias

* calibrated code through kit cells
{ties}

* boost codes, changed between runs
{k_sources}

* source, cable and termination
vsp sp vcm dc 0 ac 0.5
vsn sn vcm dc 0 ac -0.5
rsp sp ap 50
rsn sn an 50
xcable ap an bp bn cable
rtp bp vcm 50
rtn bn vcm 50

* equalizer and ADC load
xeq bp bn outp outn vcm k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 ib1 ib2 ib3 ib4 ib5 ib6 pd pdb vss vdd vss equalizer
cadcp outp vss 0.5p
cadcn outn vss 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save sp sn bp bn xeq.m1p xeq.m1n xeq.m2p xeq.m2n outp outn
ac dec 40 100k 2g
let source = v(sp) - v(sn)
let out = v(outp) - v(outn)
let cable = v(bp) - v(bn)
wrdata flat.dat source out
wrdata cable.dat source cable
{stage_runs}.endc
.end
"""


def k_sources(codes):
    lines = []
    for stage, code in enumerate(codes, start=1):
        for bit in range(3):
            level = "{vdd}" if code >> bit & 1 else "0"
            lines.append(f"vk{stage}{bit} k{stage}_{bit} 0 {level}")
    return "\n".join(lines)


def k_alters(codes, supply):
    return "\n".join(f"alter vk{stage}{bit} dc = {supply if code >> bit & 1 else 0}"
                     for stage, code in enumerate(codes, start=1) for bit in range(3))


def stage_runs(supply):
    """An .ac run at each k code, every stage at that code; the top code writes stageN.dat for the boost rows."""
    runs = []
    for code in (TOP_CODE, *range(TOP_CODE)):
        suffix = "" if code == TOP_CODE else f"_k{code}"
        runs.append(k_alters((code, code, code), supply) + f"""
ac dec 40 100k 2g
let in1 = v(bp) - v(bn)
let out1 = v(xeq.m1p) - v(xeq.m1n)
let out2 = v(xeq.m2p) - v(xeq.m2n)
let out3 = v(outp) - v(outn)
wrdata stage1{suffix}.dat in1 out1
wrdata stage2{suffix}.dat out1 out2
wrdata stage3{suffix}.dat out2 out3
""")
    return "".join(runs)


def main():
    supply = bench.vdd()

    # calibrate
    code = bench.calibrate()
    print(f"code_calibrated = {code}")

    # run .ac at the tied code
    circuits = "\n".join(bench.circuit(name) for name in AC_CIRCUITS) + (bench.ROOT / "benches" / "cable.spice").read_text()
    ties = bench.tie_lines("tie", [f"code_{bit}" for bit in range(5)], code)
    text = AC_DECK.format(includes=bench.includes(), circuits=circuits, vdd=supply, ties=ties,
                          k_sources=k_sources(CODES_100M).replace("{vdd}", str(supply)), stage_runs=stage_runs(supply))
    bench.run(text, "response")
    print(f"code_used = {code}")

    # measure flatness and each stage's boost
    place = bench.folder()
    freq, flat = read_ratio(place / "flat.dat")
    print(f"ripple_db = {ripple_db(freq, flat):.3f}")
    for stage in (1, 2, 3):
        freq, transfer = read_ratio(place / f"stage{stage}.dat")
        print(f"boost{stage}_db = {boost_db(freq, transfer):.3f}")
        print(f"stage{stage}_gain_62m5_db = {20 * np.log10(abs(np.interp(62.5e6, freq, np.abs(transfer)))):.3f}")

    # shelf at every k code, for the datasheet
    for code in range(TOP_CODE + 1):
        for stage, pole in zip((1, 2, 3), POLES):
            suffix = "" if code == TOP_CODE else f"_k{code}"
            freq, transfer = read_ratio(place / f"stage{stage}{suffix}.dat")
            print(f"stage{stage}_k{code}_boost_db = {shelf_db(freq, transfer, pole):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, OSError, ValueError) as error:
        print(f"response: {error}", file=sys.stderr)
        sys.exit(1)
