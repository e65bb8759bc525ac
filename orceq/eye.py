"""PAM5 eye measurement."""

import argparse
import sys

import numpy as np

from orceq.datafile import read_waveform
from orceq.pam5 import LEVELS, PERIOD, read_symbols

MIN_POINTS_PER_SYMBOL = 4


def measure(time, value, levels, start, polarity, skip, count, latencies, period=PERIOD, phases=64):
    """Return the best inner eye as a percentage of the mean level spacing, with its latency and phase.

    A symbol sent at start + j*period is sampled at start + (j + latency)*period + phase. Each
    opening is min(level i+1) - max(level i), the eye is the smallest of the four, and it is
    divided by (mean of level 2 - mean of level -2)/4 in magnitude, so a closed eye is negative.
    """
    if polarity not in (1, -1):
        raise ValueError(f"polarity must be +1 or -1, not {polarity}")
    if count < 1 or skip < 0:
        raise ValueError("skip must be non-negative and count positive")
    levels = np.asarray(levels)
    if skip + count > len(levels):
        raise ValueError(f"{skip + count} symbols asked for, only {len(levels)} sent")
    time = np.asarray(time, float)
    value = polarity * np.asarray(value, float)

    # pick the measured symbols
    measured = levels[skip:skip + count]
    missing = sorted(set(LEVELS) - set(measured.tolist()))
    if missing:
        raise ValueError(f"levels {missing} missing from the measured symbols")
    groups = [measured == level for level in LEVELS]
    index = np.arange(skip, skip + count)
    grid = np.arange(phases) * period / phases

    best = None
    for latency in latencies:
        # check the record covers this latency
        times = start + (index[:, None] + latency) * period + grid[None, :]
        if times[0, 0] < time[0] or times[-1, -1] > time[-1]:
            raise ValueError(f"record {time[0]:.4g} to {time[-1]:.4g} s does not cover latency {latency}")
        inside = np.count_nonzero((time >= times[0, 0]) & (time <= times[-1, -1]))
        if inside < MIN_POINTS_PER_SYMBOL * count:
            raise ValueError(f"only {inside} waveform points over {count} symbols at latency {latency}")

        # open each eye at every phase
        samples = np.interp(times, time, value)
        low = [samples[group].min(axis=0) for group in groups]
        high = [samples[group].max(axis=0) for group in groups]
        openings = np.array([low[i + 1] - high[i] for i in range(4)])
        spacing = (samples[groups[-1]].mean(axis=0) - samples[groups[0]].mean(axis=0)) / 4
        if np.any(spacing == 0):
            raise ValueError(f"no level spacing at latency {latency}")
        percent = 100 * openings.min(axis=0) / np.abs(spacing)

        # keep the best phase
        phase = int(np.argmax(percent))
        if best is None or percent[phase] > best["eye_pct"]:
            best = {
                "eye_pct": float(percent[phase]),
                "latency": int(latency),
                "phase_s": float(grid[phase]),
                "worst_opening": int(np.argmin(openings[:, phase])),
                "spacing_v": float(spacing[phase]),
            }
    if best is None:
        raise ValueError("empty latency range")
    return best


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orceq.eye", description="Measure the inner PAM5 eye of a waveform.")
    parser.add_argument("waveform", help="wrdata file: time and the output, or time, p and n")
    parser.add_argument("symbols", help="symbols file from orceq.pam5")
    parser.add_argument("--start", type=float, required=True, help="first symbol edge at the source in s")
    parser.add_argument("--polarity", type=int, required=True, choices=(1, -1))
    parser.add_argument("--skip", type=int, default=0, help="lead-in symbols left out")
    parser.add_argument("--count", type=int, default=200)
    parser.add_argument("--latency", type=int, nargs=2, required=True, metavar=("FIRST", "LAST"))
    parser.add_argument("--period", type=float, default=PERIOD)
    parser.add_argument("--phases", type=int, default=64)
    args = parser.parse_args(argv)

    try:
        time, value = read_waveform(args.waveform)
        levels = read_symbols(args.symbols)
        result = measure(time, value, levels, args.start, args.polarity, args.skip, args.count,
                         range(args.latency[0], args.latency[1] + 1), args.period, args.phases)
    except (OSError, ValueError) as error:
        print(f"eye: {error}", file=sys.stderr)
        return 1
    print(f"eye_pct = {result['eye_pct']:.3f}")
    print(f"eye_latency = {result['latency']}")
    print(f"eye_phase_ns = {result['phase_s'] * 1e9:.3f}")
    print(f"eye_worst_opening = {result['worst_opening']}")
    print(f"eye_spacing_v = {result['spacing_v']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
