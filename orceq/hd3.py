"""Third harmonic from a coherent FFT."""

import argparse
import sys

import numpy as np

from orceq.datafile import read_waveform

POINTS_PER_CYCLE = 200


def hd3_dbc(time, value, freq, start, cycles, points):
    """Return HD3 in dBc of a record of an integer number of cycles, resampled uniformly without a window."""
    if cycles != int(cycles) or cycles < 1:
        raise ValueError(f"{cycles} cycles is not a coherent record")
    cycles = int(cycles)
    if points <= 6 * cycles:
        raise ValueError(f"{points} points cannot hold the third harmonic of {cycles} cycles")
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    stop = start + cycles / freq
    if start < time[0] or stop > time[-1]:
        raise ValueError(f"record {start:.4g} to {stop:.4g} s lies outside the waveform")

    # Refuse a coarse waveform, because linear interpolation of a coarse sine adds its own harmonics.
    inside = (time >= start) & (time <= stop)
    edges = np.concatenate([[start], time[inside], [stop]])
    if np.max(np.diff(edges)) > 1 / (POINTS_PER_CYCLE * freq):
        raise ValueError(f"waveform step above 1/{POINTS_PER_CYCLE} of a cycle inside the record")

    # resample and transform
    samples = np.interp(start + np.arange(points) * (stop - start) / points, time, value)
    spectrum = np.abs(np.fft.rfft(samples))
    if spectrum[cycles] == 0:
        raise ValueError("no fundamental")
    return float(20 * np.log10(spectrum[3 * cycles] / spectrum[cycles])), float(2 * spectrum[cycles] / points)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orceq.hd3", description="Measure HD3 of a transient record.")
    parser.add_argument("waveform", help="wrdata file: time and the output, or time, p and n")
    parser.add_argument("--freq", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--start", type=float, required=True, help="record start in s")
    parser.add_argument("--cycles", type=float, required=True, help="whole cycles in the record")
    parser.add_argument("--points", type=int, default=4096)
    args = parser.parse_args(argv)

    try:
        time, value = read_waveform(args.waveform)
        hd3, amplitude = hd3_dbc(time, value, args.freq, args.start, args.cycles, args.points)
    except (OSError, ValueError) as error:
        print(f"hd3: {error}", file=sys.stderr)
        return 1
    print(f"hd3_dbc = {hd3:.3f}")
    print(f"fundamental_v = {amplitude:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
