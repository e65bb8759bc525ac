"""Boost poles after calibration."""

import argparse
import os
import re
import sys
from pathlib import Path

from orceq.datafile import DataError, read_ratio
from orceq import bench
from orceq.bench import stage_parameters
from orceq.pole import WEIGHTS, enabled_share, kcode_branches

# wp1 target in Hz of each stage; rt and cn come from the equalizer netlist
TARGETS = (4e6, 90e6, 120e6)
STAGES = [(stage["rt"], stage["cn"], target) for stage, target in zip(stage_parameters(), TARGETS)]
STATES = {"on": "hi", "off": "lo"}

# ends of the temperature range that the code must hold over
COLD, HOT = 0, 85


def rc_scale():
    """The factor on rppd's sheet resistance that SIGNOFF_RCSCALE (default 1) asks for."""
    text = os.environ.get("SIGNOFF_RCSCALE", "1")
    try:
        scale = float(text)
    except ValueError:
        raise bench.BenchError(f"SIGNOFF_RCSCALE = {text!r} is not a number") from None
    if not 0.5 <= scale <= 1.5:
        raise bench.BenchError(f"SIGNOFF_RCSCALE = {scale} is outside 0.5 to 1.5")
    return scale


def corner_sheet_resistance():
    """rppd's sheet resistance in the resistor corner that the sign-off header loads."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found = re.search(r"(?im)^\.lib\s+(\S*cornerRES\.lib)\s+(\S+)", header)
    if not found:
        raise bench.BenchError("the sign-off header loads no cornerRES.lib section")
    library, section = Path(found[1]), found[2]
    body = re.search(rf"(?ims)^\.lib\s+{re.escape(section)}\s*$(.*?)^\.endl", library.read_text())
    value = body and re.search(r"(?im)^\s*\.param\s+rsh_rppd\s*=\s*([0-9.eE+-]+)", body[1])
    if not value:
        raise bench.BenchError(f"{library.name} section {section} sets no rsh_rppd")
    return float(value[1])


def scale_lines():
    """Deck lines that scale rppd's sheet resistance, or none at a scale of 1.

    The kit's later .param wins, so this line follows the header.
    """
    scale = rc_scale()
    if scale == 1:
        return ""
    return f".param rsh_rppd={corner_sheet_resistance() * scale:.6g}\n"


def calibrate():
    """Run the power-on calibration at the scaled sheet resistance and return its code."""
    deck = "Orceq power-on calibration\n.option num_threads=1\n" + bench.includes() + scale_lines() + f".param vdd={bench.vdd()}\n"
    deck += "\n".join(bench.circuit(name) for name in ("calibrator", "replica"))
    deck += (bench.ROOT / "benches" / "calibration.spice").read_text()
    return bench.read_code(bench.run(deck, "calibration"))


def branch_deck(code, temp=None):
    """Every unit branch of every stage, once switched on and once off, each driven alone at its T node."""
    lines = ["Orceq trim: boost branches at the held code", ".option num_threads=1", bench.includes() + scale_lines()]
    if temp is not None:
        lines.append(f".temp {temp}")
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
    lines.append(bench.tie_lines("c", [f"c{bit}" for bit in range(5)], code))
    bits = " ".join(f"c{bit}" for bit in range(5))
    writes = []
    for number, (rt, cn, _) in enumerate(STAGES, start=1):
        lines.append(f"* stage {number} unit branches")
        for weight in WEIGHTS:
            for state, enable in STATES.items():
                node = f"t{number}{state}{weight}"
                lines.append(f"v{node} {node} vcm dc 0 ac 1")
                gates = bits if enable == "hi" else " ".join(["lo"] * 5)
                lines.append(f"x{node} {node} {enable} {gates} vcm pd pdb vdd vss shunt_branch rt={rt} cn={cn} weight={weight}")
                writes.append(f"let amps = -i(v{node})\nwrdata {node}.dat v({node}) amps")
        lines.append("")
    writes = "\n".join(writes)
    lines += f"""
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let half = v(vdd) / 2
let used = 16 * (v(c4) gt half) + 8 * (v(c3) gt half) + 4 * (v(c2) gt half) + 2 * (v(c1) gt half) + (v(c0) gt half)
echo "RESULT used $&used"
ac dec 100 100k 50g
{writes}
.endc
.end
""".split("\n")
    return "\n".join(lines) + "\n"


def measure(code, name, temp=None):
    """Run the branch deck at the held code and return each stage's k-code results and disabled share."""
    text = bench.run(branch_deck(code, temp), name)
    used = re.search(r"RESULT used (\S+)", text)
    if not used or int(float(used[1])) != code:
        raise bench.BenchError(f"{name}: the branches did not hold code {code} ({used and used[1]})")
    folder = bench.folder()
    stages = []
    for number, (_, _, target) in enumerate(STAGES, start=1):
        admittance = {}
        for state in STATES:
            admittance[state] = {}
            for weight in WEIGHTS:
                freq, admittance[state][weight] = read_ratio(folder / f"t{number}{state}{weight}.dat")
        codes = kcode_branches(freq, admittance["on"], admittance["off"], target)
        share = enabled_share(freq, admittance["on"], admittance["off"], target)
        stages.append((codes, share))
    return stages


def report(stages, prefix=""):
    """Print every k code's wp1 error, and under the row names the worst of them."""
    for number, ((codes, share), (_, _, target)) in enumerate(zip(stages, STAGES), start=1):
        errors = {kcode: 100 * (pole / target - 1) for kcode, (pole, _, _) in codes.items()}
        for kcode, (pole, load, load_pole) in codes.items():
            print(f"{prefix}wp1_error{number}_k{kcode}_pct = {errors[kcode]:.3f}")
            if not prefix:
                print(f"disabled_load{number}_k{kcode}_pf = {load * 1e12:.4f}")
                if load_pole is not None:
                    print(f"disabled_pole{number}_k{kcode}_mhz = {load_pole / 1e6:.1f}")
        worst = max(errors, key=lambda kcode: abs(errors[kcode]))
        print(f"{prefix}wp1_stage{number}_mhz = {codes[worst][0] / 1e6:.4f}")
        print(f"{prefix}wp1_error{number}_pct = {errors[worst]:.3f}")
        if not prefix:
            print(f"disabled_share{number}_pct = {100 * share:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Calibrate, then read each stage's boost pole at every k code.")
    parser.add_argument("--drift", action="store_true", help="also read the poles at the other end of 0 to 85 C with the code held")
    args = parser.parse_args(argv)

    # Calibrate
    print("trim: calibration transient", file=sys.stderr)
    code = calibrate()
    print(f"code_calibrated = {code}")

    # Measure at the calibration temperature
    print("trim: unit branches at the held code", file=sys.stderr)
    report(measure(code, "branches"))

    # Measure at the other end of the range with the code held
    if args.drift:
        temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
        if temp not in (COLD, HOT):
            raise bench.BenchError(f"a drift run calibrates at {COLD} or {HOT} C, not at {temp}")
        other = HOT if temp == COLD else COLD
        print(f"trim: unit branches at {other} C with the code held", file=sys.stderr)
        report(measure(code, "drift", other), "drift_")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, DataError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
