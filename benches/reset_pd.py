"""Reset released under power-down."""

import sys

import numpy as np

from orceq import bench
from orceq.datafile import DataError, read_wrdata

# rst_n falls and rises under pd; pd falls 300 ns after the release, and the run stops
# about five clocks after cal_done rises near 1076 ns
ASSERT = 250e-9
RELEASE = 300e-9
PD_FALL = 600e-9
EDGE = 1e-9
CLOCK = 8e-9
STOP = 1.12e-6
CODE_BITS = [f"code_{bit}" for bit in range(5)]

# Replace the reset and pd sources
# A reset held from time zero reaches Icarus as no event, and with the clock
# stopped by pd nothing would clear the logic's registers, so rst_n follows the
# supply up and falls at 250 ns. pd follows the supply, never standing above it.
RST_LINE = "vrst rst_source 0 pwl(0 0 300n 0 301n {vdd})"
RST_SOURCE = "vrst rst_source 0 pwl(0 0 200n {vdd} 250n {vdd} 251n 0 300n 0 301n {vdd})"
PD_LINE = "vpd pd_source 0 0"
PD_SOURCE = "vpd pd_source 0 pwl(0 0 200n {vdd} 600n {vdd} 601n 0)"

CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save vdd rst_n pd cal_done code_0 code_1 code_2 code_3 code_4
tran 50p 1.12u 0 0.25n
wrdata reset_pd.dat v(vdd) v(rst_n) v(pd) v(cal_done) v(code_0) v(code_1) v(code_2) v(code_3) v(code_4)
.endc
.end
"""


def stimulus():
    """The power-on deck's circuit and sources, with pd high over the release and its own control block."""
    text = (bench.ROOT / "benches" / "calibration.spice").read_text()
    for line in (RST_LINE, PD_LINE):
        if text.count(line) != 1:
            raise bench.BenchError(f"benches/calibration.spice: expected one line {line!r}")
    text = text.replace(RST_LINE, RST_SOURCE).replace(PD_LINE, PD_SOURCE)
    if text.count(".control") != 1:
        raise bench.BenchError("benches/calibration.spice: expected one control block")
    return text[:text.index(".control")] + CONTROL


def deck():
    lines = "Orceq calibration after a reset under power-down\n.option num_threads=1\n" + bench.includes()
    lines += f".param vdd={bench.vdd()}\n"
    lines += "\n".join(bench.circuit(name) for name in ("calibrator", "replica"))
    return lines + stimulus()


def logic(volts, supply, name):
    """Logic levels of a node; a sample between 10% and 90% of vdd is an error."""
    middle = (volts > 0.1 * supply) & (volts < 0.9 * supply)
    if np.any(middle):
        raise bench.BenchError(f"{name} sits at {volts[middle][0]:.3f} V, between the logic levels")
    return volts > supply / 2


def settled(time, start, end):
    """Samples from start to end, away from the edges of the clock and the inputs."""
    span = (time >= start) & (time <= end)
    if np.count_nonzero(span) < 2:
        raise bench.BenchError(f"no samples from {start * 1e9:.0f} to {end * 1e9:.0f} ns")
    return span


def read_run(path, supply):
    """cal_done while pd is high, cal_done and the code at the end, and when cal_done rose."""
    names, columns = read_wrdata(path)
    wanted = ["v(vdd)", "v(rst_n)", "v(pd)", "v(cal_done)"] + [f"v({bit})" for bit in CODE_BITS]
    if [name.lower() for name in names[1:]] != wanted:
        raise bench.BenchError(f"{path.name}: columns {names}, expected time and {wanted}")
    time, vdd, rst_n, pd, done = columns[:5]
    code_bits = columns[5:]
    if time[-1] < STOP * 0.999:
        raise bench.BenchError(f"{path.name}: ends at {time[-1] * 1e9:.1f} ns, not {STOP * 1e9:.0f} ns")

    # Check the stimulus
    reset = settled(time, ASSERT + 2 * EDGE + 20e-9, RELEASE)
    if not np.all(rst_n[reset] < 0.1 * supply) or not np.all(pd[reset] > 0.9 * supply):
        raise bench.BenchError("rst_n is not low with pd high before the release")
    held = settled(time, RELEASE + 2 * EDGE + 20e-9, PD_FALL)
    if not np.all(rst_n[held] > 0.9 * supply) or not np.all(pd[held] > 0.9 * supply):
        raise bench.BenchError("rst_n and pd are not both high between the release and pd falling")
    after = settled(time, PD_FALL + 2 * EDGE, STOP)
    if not np.all(pd[after] < 0.1 * supply) or not np.all(rst_n[after] > 0.9 * supply):
        raise bench.BenchError("pd is not low with rst_n high after pd falls")
    if abs(vdd[-1] - supply) > 1e-3:
        raise bench.BenchError(f"vdd ends at {vdd[-1]:.4f} V, not {supply} V")

    # Read cal_done while pd is high
    done_pd = int(np.any(logic(done[held], supply, "cal_done while pd is high")))

    # Read the end of the run
    last = settled(time, STOP - CLOCK, STOP)
    done_end = logic(done[last], supply, "cal_done at the end")
    bits = [logic(volts[last], supply, f"{name} at the end") for volts, name in zip(code_bits, CODE_BITS)]
    if not (np.all(done_end == done_end[0]) and all(np.all(bit == bit[0]) for bit in bits)):
        raise bench.BenchError("cal_done or the code changes in the last clock of the run")
    code = sum(int(bit[-1]) << number for number, bit in enumerate(bits))

    # Time cal_done from pd falling
    rise = None
    if done_end[-1]:
        high = np.nonzero((time > PD_FALL) & (done > supply / 2))[0]
        rise = time[high[0]] - PD_FALL
    return done_pd, int(done_end[-1]), code, rise


def main():
    supply = bench.vdd()

    # Reset under pd, then drop pd
    print(f"reset_pd: rst_n low from {ASSERT * 1e9:.0f} to {RELEASE * 1e9:.0f} ns with pd high, pd falls at {PD_FALL * 1e9:.0f} ns",
          file=sys.stderr)
    bench.run(deck(), "reset_pd")
    done_pd, done, code, rise = read_run(bench.folder() / "reset_pd.dat", supply)
    if done:
        print(f"reset_pd: cal_done rose {rise / CLOCK:.1f} clocks after pd fell", file=sys.stderr)
    else:
        print("reset_pd: no search finished after pd fell; the code below is what the outputs hold", file=sys.stderr)
    print(f"cal_done_pd = {done_pd}")
    print(f"cal_done = {done}")
    print(f"code = {code}")

    # Calibrate from power-on
    print("reset_pd: power-on calibration at the same corner", file=sys.stderr)
    normal = bench.calibrate()
    print(f"code_normal = {normal}")
    print(f"code_difference = {abs(code - normal)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, DataError, OSError, ValueError) as error:
        print(f"reset_pd: {error}", file=sys.stderr)
        sys.exit(1)
