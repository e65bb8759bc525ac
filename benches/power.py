"""Active power, power-down current, held common mode and wake-up."""

import sys

from orceq import bench
from orceq.datafile import DataError, read_wrdata
from orceq.held import held_at, held_deviation
from orceq.settle import settle_time

PD_RISE = 1.3e-6
PD_FALL = 31.3e-6
ACTIVE = (1.1e-6, 1.3e-6)
ENTRY = 1.5e-6
SHORT_SLEEP = 20e-9
CODE_READ = 1.2e-6

WAKE_WINDOW = 0.55e-6, 0.75e-6
WAKE_RECORD = 0.8e-6
CLOCK_START = 244e-9
CLOCK_PERIOD = 8e-9
CLOCK_PERIODS = 80
CLOCK_LEAD = 150e-9
HELD_MATCH = 0.1
RELTOL = 1e-3
ENTRY_GRID = ((-10e-9, 30e-9, 0.5e-9), (30e-9, 200e-9, 2e-9), (200e-9, ENTRY, 5e-9))
WAKE_GRID = ((-10e-9, 300e-9, 1e-9), (300e-9, WAKE_RECORD, 5e-9))

HELD = {
    "out1": ("xdut.xeq.m1p", "xdut.xeq.m1n"),
    "out2": ("xdut.xeq.m2p", "xdut.xeq.m2n"),
    "out3": ("outp", "outn"),
    "top1": ("xdut.xeq.xs1.xnet.xkp.xb2.top", "xdut.xeq.xs1.xnet.xkn.xb2.top"),
    "top2": ("xdut.xeq.xs2.xnet.xkp.xb2.top", "xdut.xeq.xs2.xnet.xkn.xb2.top"),
    "top3": ("xdut.xeq.xs3.xnet.xkp.xb2.top", "xdut.xeq.xs3.xnet.xkn.xb2.top"),
}
LOGIC = [f"code_{bit}" for bit in range(5)] + ["cal_done"]

SOURCES = """
* supply from power-on
vsup vdd 0 pwl(0 0 200n {vdd})
vgnd vss 0 0

* 0.25 V differential DC input on vcm
vinp inp_source vcm 0.125
vinn inn_source vcm -0.125
rinp inp_source inp 50
rinn inn_source inn 50
cadcp outp vss 0.5p
cadcn outn vss 0.5p
"""

# The clock runs for the calibration (80 periods from 244 ns, seven before rst_n is released and
# 13 after cal_done rises near 780 ns) and, in the 30 us sleep, for the power-down current window
# in the last 150 ns before pd falls. Anywhere
# else the macro's clock gate blocks it, and a free-running source puts four breakpoints into
# every period. With no clock in the wake, a code or cal_done lost in the sleep stays lost until
# the read after the wake, where a restarted search could have rebuilt it.
MACRO = """
* clock
{clock}

* timing grid, not connected to the macro
* Its breakpoints hold the step to the grid around both pd edges, where the rows read, because
* the clock no longer paces the integrator there and the 50 ns largest step of the sleep would
* otherwise blur the entry and the wake.
{grid}
rgrid grid 0 1k
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 0 1.3u 0 1.301u {vdd} {fall} {vdd} {fall_end} 0)
rpd pd_source pd 1k

xdut inp inn outp outn vcm clk rst_n pd k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 cal_done vdd vss orceq

.control
set num_threads=1
save vdd outp outn vcm cal_done code_0 code_1 code_2 code_3 code_4 i(vsup) {saves}
tran 1n {end} 0 50n
{measures}
* read the code before the sleep and after the wake
{logic}

* write every step with its own time
* At 9 significant digits, wrdata's default, steps near a breakpoint late in the sleep print equal times.
set wr_singlescale
set wr_vecnames
set numdgt=15
{cms}
wrdata {name}_wake.dat v(outp) v(outn)
.endc
.end
"""

POWER = """
* active power after calibration
let supply_power = -v(vdd) * i(vsup)
meas tran active_power avg supply_power from=1.1u to=1.3u
let active_mw = abs(active_power) * 1000
echo "active_mw = $&active_mw"

* power-down current with the clock stopped, then running
meas tran pd_quiet avg i(vsup) from=30.7u to=30.9u
meas tran pd_current avg i(vsup) from=31.2u to=31.3u
let pd_quiet_ua = abs(pd_quiet) * 1e6
let pd_ua = abs(pd_current) * 1e6
echo "pd_quiet_ua = $&pd_quiet_ua"
echo "pd_ua = $&pd_ua"
"""

# Equalizer alone for a 20 ns sleep, with the calibrated code tied
SHORT = """
vpd pd_source 0 pwl({pwl})
rpd pd_source pd 1k
xpdb pdb pd vdd vss sg13g2_inv_2
xpdi pdi pdb vdd vss sg13g2_inv_2
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pdi pdb vdd vss bias
xeq inp inn outp outn vcm k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 ib1 ib2 ib3 ib4 ib5 ib6 pdi pdb vss vdd vss equalizer
{ties}

.control
set num_threads=1
save outp outn
tran 1n {end} 0 10n
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata wake_short.dat v(outp) v(outn)
.endc
.end
"""


def circuits(names):
    return "\n".join(bench.circuit(name) for name in names)


def differential(path):
    names, columns = read_wrdata(path)
    if len(columns) != 3:
        raise DataError(f"{path}: expected time and two outputs, found {names}")
    return columns[0], columns[1] - columns[2]


def clock_lines(supply, fall, pd_window):
    """Clock sources: 80 periods from 244 ns, and with pd_window again in phase for 150 ns up to pd falling."""
    edges = f"100p 100p 3.9n {CLOCK_PERIOD:.6g}"
    first = f"pulse(0 {supply} {CLOCK_START:.6g} {edges} {CLOCK_PERIODS})"
    if not pd_window:
        return f"vclk1 clk_source 0 {first}"
    restart = CLOCK_START + CLOCK_PERIOD * int((fall - CLOCK_LEAD - CLOCK_START) / CLOCK_PERIOD)
    if restart <= CLOCK_START + CLOCK_PERIOD * CLOCK_PERIODS:
        raise bench.BenchError(f"pd falls at {fall * 1e6:.3f} us, before the power-down current window can open")
    periods = int((fall - restart) / CLOCK_PERIOD)
    return (f"vclk1 clk_a 0 {first}\n"
            f"vclk2 clk_source clk_a pulse(0 {supply} {restart:.9g} {edges} {periods})")


def grid_lines(windows):
    """A source that toggles at each grid point of each (start, stop, spacing) window, windows in time order."""
    points, level, last = ["0 0"], 0, 0.0
    for start, stop, spacing in windows:
        time = start
        while time <= stop + spacing * 1e-6:
            if time > last + spacing * 1e-6:
                level = 1 - level
                points.append(f"{time:.12g} {level}")
                last = time
            time += spacing
    lines = ["vgrid grid 0 pwl("]
    for first in range(0, len(points), 8):
        lines.append("+ " + " ".join(points[first:first + 8]))
    lines.append("+ )")
    return "\n".join(lines)


def logic_lines(after):
    lines = []
    for when, moment in (("before", CODE_READ), ("after", after)):
        for net in LOGIC:
            lines.append(f"meas tran {net}_{when} find v({net}) at={moment:.9g}")
            lines.append(f'echo "{net}_{when}_v = ${net}_{when}"'.replace("$", "$&"))
    return "\n".join(lines)


def read_logic(found, when, supply):
    """The code and cal_done read at one moment, each a clear logic level."""
    levels = {}
    for net in LOGIC:
        name = f"{net}_{when}_v"
        if name not in found:
            raise bench.BenchError(f"the deck printed no {name}")
        volts = found[name]
        if min(abs(volts), abs(volts - supply)) > 0.1 * supply:
            raise bench.BenchError(f"{net} reads {volts:.3g} V {when} the sleep, not a logic level")
        levels[net] = int(volts > supply / 2)
    return sum(levels[f"code_{bit}"] << bit for bit in range(5)), levels["cal_done"]


def macro_deck(name, supply, codes, fall, measures, pd_window):
    """The whole macro from power-on through calibration, a first sleep ending at fall, and the wake."""
    saves = " ".join(node for pair in HELD.values() for node in pair)
    cms = "\n".join(f"let cm_{held} = (v({p}) + v({n})) / 2" for held, (p, n) in HELD.items())
    cms += f"\nwrdata {name}_held.dat " + " ".join(f"cm_{held}" for held in HELD)
    end = fall + WAKE_RECORD
    wake_start = fall + WAKE_GRID[0][0]
    windows = [(PD_RISE + start, min(PD_RISE + stop, wake_start), spacing) for start, stop, spacing in ENTRY_GRID]
    windows += [(fall + start, fall + stop, spacing) for start, stop, spacing in WAKE_GRID]
    text = MACRO.format(clock=clock_lines(supply, fall, pd_window), grid=grid_lines(windows), vdd=supply, fall=f"{fall:.9g}", fall_end=f"{fall + 1e-9:.9g}",
                        saves=saves, end=f"{end:.9g}", measures=measures, logic=logic_lines(fall + WAKE_WINDOW[1]),
                        cms=cms, name=name)
    return (f"Orceq power, {name} sleep\n" + bench.includes() + f".option reltol={RELTOL:g} method=gear\n"
            + circuits(("orceq", "calibrator", "equalizer", "stage", "kbank", "replica")) + codes
            + SOURCES.replace("{vdd}", str(supply)) + text)


def check_logic(found, supply, label):
    """Print the code and cal_done before the sleep and after the wake, and fail when they differ."""
    code_before, done_before = read_logic(found, "before", supply)
    code_after, done_after = read_logic(found, "after", supply)
    print(f"code_before_{label} = {code_before}")
    print(f"code_after_{label} = {code_after}")
    print(f"cal_done_after_{label} = {done_after}")
    if done_before != 1:
        raise bench.BenchError(f"{label} sleep: calibration did not finish before the sleep")
    if (code_after, done_after) != (code_before, done_before):
        raise bench.BenchError(f"{label} sleep: code {code_after} and cal_done {done_after} after the wake, "
                               f"code {code_before} and cal_done {done_before} before the sleep")
    return code_before


def held_record(path):
    names, columns = read_wrdata(path)
    if len(columns) != len(HELD) + 1:
        raise DataError(f"{path.name}: expected {len(HELD) + 1} columns, found {len(columns)}")
    return columns[0], dict(zip(HELD, columns[1:]))


def wake(path, fall, label):
    time, value = differential(path)
    settle = settle_time(time, value, fall, (fall + WAKE_WINDOW[0], fall + WAKE_WINDOW[1]))
    print(f"wake_{label}_ns = {settle * 1e9:.3f}")
    print(f"wake_ns = {settle * 1e9:.3f}")


def main():
    supply = bench.vdd()
    folder = bench.folder()
    codes = (bench.ROOT / "benches" / "codes_100m.spice").read_text().replace("{vdd}", str(supply))

    # Sleep 30 us with the macro whole
    print("power: calibration, 30 us sleep and wake-up", file=sys.stderr)
    deck = macro_deck("full", supply, codes, PD_FALL, POWER.replace("{vdd}", str(supply)), True)
    found = bench.figures(bench.run(deck, "power", minutes=60))
    for name in ("active_mw", "pd_quiet_ua", "pd_ua"):
        if name not in found:
            raise bench.BenchError(f"the power deck printed no {name}")
        print(f"{name} = {found[name]:.5g}")
    code = check_logic(found, supply, "full")
    print(f"code = {code}")

    # Read the held common mode over the whole sleep
    time, held = held_record(folder / "full_held.dat")
    worst, worst_time = -1.0, PD_FALL
    for name, value in held.items():
        entry, _ = held_deviation(time, value, ACTIVE, (PD_RISE, PD_RISE + ENTRY))
        deviation, when = held_deviation(time, value, ACTIVE, (PD_RISE, PD_FALL))
        print(f"held_entry_{name}_mv = {entry * 1e3:.3f}")
        print(f"held_entry_mv = {entry * 1e3:.3f}")
        print(f"held_{name}_mv = {deviation * 1e3:.3f}")
        print(f"held_cm_mv = {deviation * 1e3:.3f}")
        if deviation > worst:
            worst, worst_time = deviation, when
    sleep = worst_time - PD_RISE
    print(f"worst_sleep_us = {sleep * 1e6:.3f}")
    wake(folder / "full_wake.dat", PD_FALL, "full")

    # Wake the whole macro from its first sleep, ended where the held state is worst
    print(f"power: calibration, {sleep * 1e6:.3f} us sleep and wake-up", file=sys.stderr)
    deck = macro_deck("worst", supply, codes, worst_time, "", False)
    found = bench.figures(bench.run(deck, "power_worst", minutes=60))
    check_logic(found, supply, "worst")

    # Check that this wake starts from the worst held state
    time, held = held_record(folder / "worst_held.dat")
    start = max(held_at(time, value, ACTIVE, worst_time) for value in held.values())
    print(f"held_wake_worst_mv = {start * 1e3:.3f}")
    if abs(start - worst) > max(HELD_MATCH * worst, 1e-3):
        raise bench.BenchError(f"the held state at the worst-sleep wake is {start * 1e3:.2f} mV from active, "
                               f"against {worst * 1e3:.2f} mV in the 30 us sleep")
    wake(folder / "worst_wake.dat", worst_time, "worst")

    # Wake again after a 20 ns sleep of the equalizer alone
    print(f"power: 20 ns sleep, equalizer with code {code}", file=sys.stderr)
    rise, fall = 1.0e-6, 1.0e-6 + SHORT_SLEEP
    levels = f"0 0 {rise:.6g} 0 {rise + 1e-9:.6g} {supply} {fall:.6g} {supply} {fall + 1e-9:.6g} 0"
    ties = bench.tie_lines("tc", [f"code_{bit}" for bit in range(5)], code)
    short = ("Orceq wake after a short sleep\n" + bench.includes()
             + circuits(("equalizer", "stage", "kbank")) + codes + SOURCES.replace("{vdd}", str(supply))
             + SHORT.format(pwl=levels, ties=ties, end=f"{fall + WAKE_RECORD:.9g}"))
    bench.run(short, "wake_short", minutes=30)
    wake(folder / "wake_short.dat", fall, "entry")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, DataError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
