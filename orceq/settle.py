"""Settling time after power-down release."""

import argparse
import sys

import numpy as np

from orceq.datafile import read_waveform

BAND = 0.01


def settle_time(time, value, t0, window):
    """Return the time after t0 of the last exit from the settling band.

    The final value is the mean over window = (first, last). The band is final +- 1% of |final|,
    the magnitude of the final output, and the exit instant is interpolated between samples.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    first, last = window
    if not time[0] <= t0 < first < last <= time[-1]:
        raise ValueError(f"need record start <= t0 < window start < window end <= record end, "
                         f"got {time[0]:.4g}, {t0:.4g}, {first:.4g}, {last:.4g}, {time[-1]:.4g}")

    # take the final value
    late = (time >= first) & (time <= last)
    if np.count_nonzero(late) < 2:
        raise ValueError("fewer than 2 samples in the final window")
    final = value[late].mean()
    band = BAND * abs(final)
    if band == 0:
        raise ValueError("final value is zero, so no band")

    # find the last sample outside the band after t0
    after = time >= t0
    error = np.abs(value[after] - final) - band
    times = time[after]
    outside = np.nonzero(error > 0)[0]
    if len(outside) == 0:
        return 0.0
    index = outside[-1]
    if index == len(error) - 1:
        raise ValueError("signal is outside the band at the end of the record")
    fraction = error[index] / (error[index] - error[index + 1])
    exit_time = times[index] + fraction * (times[index + 1] - times[index])
    if exit_time >= first:
        raise ValueError(f"signal settles at {exit_time:.4g} s, inside the final window")
    return float(exit_time - t0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orceq.settle", description="Measure settling to 1% of the final output.")
    parser.add_argument("waveform", help="wrdata file: time and the output, or time, p and n")
    parser.add_argument("--t0", type=float, required=True, help="power-down release in s")
    parser.add_argument("--window", type=float, nargs=2, required=True, metavar=("FIRST", "LAST"),
                        help="final-value window in s")
    parser.add_argument("--name", default="settle_ns", help="figure name to print")
    args = parser.parse_args(argv)

    try:
        time, value = read_waveform(args.waveform)
        settle = settle_time(time, value, args.t0, args.window)
    except (OSError, ValueError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {settle * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
