"""Boost poles after calibration."""

import re
import sys

from orceq.datafile import DataError, read_ratio
from orceq import bench
from orceq.bench import stage_parameters
from orceq.pole import branch_pole

# k code and wp1 target in Hz of each stage; rt and cn come from the equalizer netlist
SETTINGS = [(2, 4e6), (7, 90e6), (2, 120e6)]
STAGES = [(stage["rt"], stage["cn"], code, target) for stage, (code, target) in zip(stage_parameters(), SETTINGS)]


def branch_deck(code):
    lines = ["Orceq trim: boost pole branches at the held code", ".option num_threads=1", bench.includes()]
    lines.append(f'.include "{bench.ROOT / "circuit" / "kbank.spice"}"')
    lines += """
vsup vdd 0 {vdd}
vgnd vss 0 0

* power-down low and every code through kit tie cells
xhi hi vdd vss sg13g2_tiehi
xlo lo vdd vss sg13g2_tielo
xpdhi pdb vdd vss sg13g2_tiehi
xpdlo pd vdd vss sg13g2_tielo

* reference for the common mode, held as in the stage
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pd pdb vdd vss bias
xl1 ib1 ib1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 ib3 ib3 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 ib4 ib4 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 ib5 ib5 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6 ib6 ib6 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cvcm vcm vss 30p
""".split("\n")
    for bit in range(5):
        cell = "sg13g2_tiehi" if code >> bit & 1 else "sg13g2_tielo"
        lines.append(f"xc{bit} c{bit} vdd vss {cell}")
    bits = " ".join(f"c{bit}" for bit in range(5))
    for number, (rt, cn, kcode, _) in enumerate(STAGES, start=1):
        # Drive only the enabled branches, since wp1 is the pole of the enabled shunt branch.
        # The disabled branches' parasitic load on the T node shows in the stage response instead.
        lines += [f"* stage {number} enabled shunt branches driven at their T node", f"vac{number} t{number} vcm dc 0 ac 1"]
        lines += [f"xk{number}w{weight} t{number} hi {bits} vcm pd pdb vdd vss shunt_branch rt={rt} cn={cn} weight={weight}"
                  for bit, weight in enumerate((1, 2, 4)) if kcode >> bit & 1]
        lines.append("")
    writes = "\n".join(f"let volts{number} = v(t{number})\nlet amps{number} = -i(vac{number})\nwrdata branch{number}.dat volts{number} amps{number}" for number in range(1, 4))
    lines += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let half = v(vdd) / 2
let used = 16 * (v(c4) gt half) + 8 * (v(c3) gt half) + 4 * (v(c2) gt half) + 2 * (v(c1) gt half) + (v(c0) gt half)
echo "RESULT used $&used"
ac dec 200 100k 2g
{writes}
.endc
.end
""".split("\n")
    return lines


def main():
    folder = bench.folder()

    # Calibrate
    print("trim: calibration transient", file=sys.stderr)
    code = bench.calibrate()
    print(f"code_calibrated = {code}")

    # Measure branches at the held code
    print("trim: branch admittance at the held code", file=sys.stderr)
    text = bench.run("\n".join(branch_deck(code)) + "\n", "branches")
    used = re.search(r"RESULT used (\S+)", text)
    if not used:
        raise bench.BenchError("the branch deck printed no code")
    print(f"code_used = {int(float(used[1]))}")
    for number, (_, _, _, target) in enumerate(STAGES, start=1):
        freq, admittance = read_ratio(folder / f"branch{number}.dat")
        pole = branch_pole(freq, admittance)
        print(f"wp1_stage{number}_mhz = {pole / 1e6:.4f}")
        print(f"wp1_error{number}_pct = {100 * (pole / target - 1):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, DataError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
