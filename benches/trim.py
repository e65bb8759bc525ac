"""Boost poles after calibration."""

import os
import re
import subprocess
import sys
from pathlib import Path

from orceq.datafile import DataError, read_ratio
from orceq.bench import stage_parameters
from orceq.pole import branch_pole

ROOT = Path.cwd()
# k code and wp1 target in Hz of each stage; rt and cn come from the equalizer netlist
SETTINGS = [(2, 4e6), (7, 90e6), (2, 120e6)]
STAGES = [(stage["rt"], stage["cn"], code, target) for stage, (code, target) in zip(stage_parameters(), SETTINGS)]
STANDARD_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")


class BenchError(RuntimeError):
    pass


def common_lines(folder):
    return [
        ".option num_threads=1",
        f'.include "{os.environ["SIGNOFF_HEADER"]}"',
        f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
        f'.include "{STANDARD_CELLS}"',
    ]


def calibrator_copy(folder):
    """Write the calibrator with the compiled logic linked under a lower-case name beside the deck.

    ngspice lowers the case of a sim_args path, so the logic is named by a relative lower-case path.
    """
    logic = ROOT / "build" / "cal_sar.vvp"
    if not logic.exists():
        raise BenchError(f"{logic} is missing: run make logic")
    link = folder / "cal_sar.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(logic)
    text = (ROOT / "circuit" / "calibrator.spice").read_text()
    text, count = re.subn(r'sim_args=\["\$ROOT/build/cal_sar\.vvp"\]', 'sim_args=["./cal_sar.vvp"]', text)
    if count != 1:
        raise BenchError("circuit/calibrator.spice: no sim_args naming $ROOT/build/cal_sar.vvp")
    path = folder / "calibrator.spice"
    path.write_text(text)
    return path


def calibration_deck(folder):
    lines = ["Orceq trim: power-on calibration", *common_lines(folder)]
    lines += [f'.include "{calibrator_copy(folder)}"', f'.include "{ROOT / "circuit" / "replica.spice"}"']
    lines += """
* supply from power-on
vsup vdd 0 pwl(0 0 200n {vdd})
vgnd vss 0 0

* 125 MHz clock through 50 Ohm, reset released after the supply
vclk clk_source 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 0
rpd pd_source pd 1k

* power-down distribution as in the top
xpdb pdb pd vdd vss sg13g2_inv_2
xpdi pdi pdb vdd vss sg13g2_inv_2

* reference with the op-amps' mirror inputs as its load
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pdi pdb vdd vss bias
xl1 ib1 ib1 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl2 ib2 ib2 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl3 ib3 ib3 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl4 ib4 ib4 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl5 ib5 ib5 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xl6 ib6 ib6 vss vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cvcm vcm vss 30p

* calibrator with the stages' switch gates on its code lines
xcal clk rst_n pdi code_0 code_1 code_2 code_3 code_4 cal_done vdd vss calibrator
cc0 code_0 vss 60f
cc1 code_1 vss 120f
cc2 code_2 vss 250f
cc3 code_3 vss 500f
cc4 code_4 vss 1p
cdone cal_done vss 20f

.control
set num_threads=1
save vdd cal_done code_0 code_1 code_2 code_3 code_4
tran 50p 1u
let last = length(time) - 1
let half = v(vdd)[last] / 2
let done = v(cal_done)[last] gt half
let code = 16 * (v(code_4)[last] gt half) + 8 * (v(code_3)[last] gt half) + 4 * (v(code_2)[last] gt half) + 2 * (v(code_1)[last] gt half) + (v(code_0)[last] gt half)
echo "RESULT done $&done code $&code"
.endc
.end
""".split("\n")
    return lines


def branch_deck(code):
    lines = ["Orceq trim: boost pole branches at the held code", *common_lines(None)]
    lines.append(f'.include "{ROOT / "circuit" / "kbank.spice"}"')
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


def simulate(folder, name, lines):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(lines) + "\n")
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT, timeout=3600)
    text = log.read_text(errors="replace")
    trouble = re.findall(r"(?im)^.*(?:\berror\b|timestep too small|aborted|mismatched).*$", text)
    if done.returncode != 0 or trouble:
        raise BenchError(f"{deck.name} failed (exit {done.returncode}): {trouble[:2]}; see {log}")
    return text


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])

    # Calibrate
    print("trim: calibration transient", file=sys.stderr)
    text = simulate(folder, "calibration", calibration_deck(folder))
    found = re.search(r"RESULT done (\S+) code (\S+)", text)
    if not found or float(found[1]) != 1:
        raise BenchError("calibration did not finish within 1 us")
    code = int(float(found[2]))
    print(f"code_calibrated = {code}")

    # Measure branches at the held code
    print("trim: branch admittance at the held code", file=sys.stderr)
    text = simulate(folder, "branches", branch_deck(code))
    used = re.search(r"RESULT used (\S+)", text)
    if not used:
        raise BenchError("the branch deck printed no code")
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
    except (BenchError, DataError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"trim: {error}", file=sys.stderr)
        sys.exit(1)
