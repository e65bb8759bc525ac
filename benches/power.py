"""Active power, power-down current, held common mode and wake-up."""

import sys

from orceq import bench
from orceq.datafile import DataError, read_wrdata
from orceq.held import held_deviation
from orceq.settle import settle_time

PD_RISE = 1.3e-6
PD_FALL = 31.3e-6
ACTIVE = (1.1e-6, 1.3e-6)
ENTRY = 20e-9

WAKE_WINDOW = 0.9e-6, 1.2e-6
HELD = {
    "out1": ("xdut.xeq.m1p", "xdut.xeq.m1n"),
    "out2": ("xdut.xeq.m2p", "xdut.xeq.m2n"),
    "out3": ("outp", "outn"),
    "top1": ("xdut.xeq.xs1.xnet.xkp.xb2.top", "xdut.xeq.xs1.xnet.xkn.xb2.top"),
    "top2": ("xdut.xeq.xs2.xnet.xkp.xb2.top", "xdut.xeq.xs2.xnet.xkn.xb2.top"),
    "top3": ("xdut.xeq.xs3.xnet.xkp.xb2.top", "xdut.xeq.xs3.xnet.xkn.xb2.top"),
}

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

# The clock stops through the sleep and restarts in phase 300 ns before pd falls.
# A free-running source would put a breakpoint every 8 ns into 30 us of sleep.
MACRO = """
* clock, 174 periods, then again from 30.996 us
vclk1 clk_a 0 pulse(0 {vdd} 4n 100p 100p 3.9n 8n 174)
vclk2 clk_source clk_a pulse(0 {vdd} 30.996u 100p 100p 3.9n 8n)
rclk clk_source clk 50
vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})
rrst rst_source rst_n 1k
vpd pd_source 0 pwl(0 0 1.3u 0 1.301u {vdd} 31.3u {vdd} 31.301u 0)
rpd pd_source pd 1k

xdut inp inn outp outn vcm clk rst_n pd k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 cal_done vdd vss orceq

.control
set num_threads=1
save vdd outp outn vcm cal_done code_0 code_1 code_2 code_3 code_4 i(vsup) {saves}
tran 1n 32.6u 0 50n

* active power after calibration
let supply_power = -v(vdd) * i(vsup)
meas tran active_power avg supply_power from=1.1u to=1.3u
let active_mw = abs(active_power) * 1000
echo "active_mw = $&active_mw"

* power-down current with the clock stopped, then running
meas tran pd_quiet avg i(vsup) from=30.7u to=30.9u
meas tran pd_current avg i(vsup) from=31.1u to=31.3u
let pd_quiet_ua = abs(pd_quiet) * 1e6
let pd_ua = abs(pd_current) * 1e6
echo "pd_quiet_ua = $&pd_quiet_ua"
echo "pd_ua = $&pd_ua"

* code held through the sleep
meas tran code_bit0 find v(code_0) at=1.2u
meas tran code_bit1 find v(code_1) at=1.2u
meas tran code_bit2 find v(code_2) at=1.2u
meas tran code_bit3 find v(code_3) at=1.2u
meas tran code_bit4 find v(code_4) at=1.2u
let half = {vdd} / 2
let code = 16 * (code_bit4 gt half) + 8 * (code_bit3 gt half) + 4 * (code_bit2 gt half) + 2 * (code_bit1 gt half) + (code_bit0 gt half)
echo "code = $&code"

set wr_singlescale
set wr_vecnames
{cms}
wrdata wake.dat v(outp) v(outn)
.endc
.end
"""

# Equalizer alone for a second sleep, with the calibrated code tied
SHORT = """
vpd pd_source 0 pwl({pwl})
rpd pd_source pd 1k
xpdb pdb pd vdd vss sg13g2_inv_2
xpdi pdi pdb vdd vss sg13g2_inv_2
xbias ib1 ib2 ib3 ib4 ib5 ib6 vcm pdi pdb vdd vss bias
xeq inp inn outp outn vcm k1_0 k1_1 k1_2 k2_0 k2_1 k2_2 k3_0 k3_1 k3_2
+ code_0 code_1 code_2 code_3 code_4 ib1 ib2 ib3 ib4 ib5 ib6 pdi pdb vdd vss equalizer
{ties}

.control
set num_threads=1
save outp outn
tran 1n {end} 0 10n
set wr_singlescale
set wr_vecnames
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


def main():
    supply = bench.vdd()
    folder = bench.folder()
    codes = (bench.ROOT / "benches" / "codes_100m.spice").read_text().replace("{vdd}", str(supply))

    # Sleep 30 us with the macro whole
    print("power: calibration, 30 us sleep and wake-up", file=sys.stderr)
    saves = " ".join(node for pair in HELD.values() for node in pair)
    cms = "\n".join(f"let cm_{name} = (v({p}) + v({n})) / 2" for name, (p, n) in HELD.items())
    cms += "\nwrdata held.dat " + " ".join(f"cm_{name}" for name in HELD)
    deck = ("Orceq power and wake-up\n" + bench.includes()
            + circuits(("orceq", "calibrator", "equalizer", "stage", "kbank", "replica")) + codes
            + SOURCES.replace("{vdd}", str(supply))
            + MACRO.replace("{vdd}", str(supply)).replace("{saves}", saves).replace("{cms}", cms))
    found = bench.figures(bench.run(deck, "power", minutes=60))
    for name in ("active_mw", "pd_quiet_ua", "pd_ua", "code"):
        if name not in found:
            raise bench.BenchError(f"the power deck printed no {name}")
        print(f"{name} = {found[name]:.5g}")
    code = int(found["code"])

    # Read the held common mode over the whole sleep
    names, columns = read_wrdata(folder / "held.dat")
    if len(columns) != len(HELD) + 1:
        raise DataError(f"held.dat: expected {len(HELD) + 1} columns, found {len(columns)}")
    worst, worst_time = -1.0, PD_FALL
    for name, value in zip(HELD, columns[1:]):
        entry, _ = held_deviation(columns[0], value, ACTIVE, (PD_RISE, PD_RISE + ENTRY))
        deviation, when = held_deviation(columns[0], value, ACTIVE, (PD_RISE + ENTRY, PD_FALL))
        print(f"held_entry_{name}_mv = {entry * 1e3:.3f}")
        print(f"held_{name}_mv = {deviation * 1e3:.3f}")
        print(f"held_cm_mv = {deviation * 1e3:.3f}")
        if deviation > worst:
            worst, worst_time = deviation, when
    sleep = worst_time - PD_RISE
    print(f"worst_sleep_us = {sleep * 1e6:.3f}")

    # Wake after the full sleep
    time, value = differential(folder / "wake.dat")
    wake = settle_time(time, value, PD_FALL, (PD_FALL + WAKE_WINDOW[0], PD_FALL + WAKE_WINDOW[1]))
    print(f"wake_full_ns = {wake * 1e9:.3f}")
    print(f"wake_ns = {wake * 1e9:.3f}")

    # Wake again after a 20 ns sleep and after the sleep whose held state is worst
    print(f"power: sleeps of 20 ns and {sleep * 1e6:.2f} us, equalizer with code {code}", file=sys.stderr)
    pulses = [(1.0e-6, 1.0e-6 + ENTRY), (2.5e-6, 2.5e-6 + max(sleep, ENTRY))]
    levels = ["0 0"]
    for rise, fall in pulses:
        levels += [f"{rise:.6g} 0", f"{rise + 1e-9:.6g} {supply}", f"{fall:.6g} {supply}", f"{fall + 1e-9:.6g} 0"]
    ties = bench.tie_lines("tc", [f"code_{bit}" for bit in range(5)], code)
    short = ("Orceq wake after short sleeps\n" + bench.includes()
             + circuits(("equalizer", "stage", "kbank")) + codes + SOURCES.replace("{vdd}", str(supply))
             + SHORT.format(pwl=" ".join(levels), vdd=supply, ties=ties, end=pulses[-1][1] + 1.3e-6))
    bench.run(short, "wake_short", minutes=30)
    time, value = differential(folder / "wake_short.dat")
    for name, (rise, fall) in zip(("entry", "worst"), pulses):
        span = time <= fall + WAKE_WINDOW[1] + 0.1e-6
        wake = settle_time(time[span], value[span], fall, (fall + WAKE_WINDOW[0], fall + WAKE_WINDOW[1]))
        print(f"wake_{name}_ns = {wake * 1e9:.3f}")
        print(f"wake_ns = {wake * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, DataError, OSError, ValueError) as error:
        print(f"power: {error}", file=sys.stderr)
        sys.exit(1)
