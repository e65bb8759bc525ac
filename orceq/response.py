"""Flatness and boost from .ac records."""

import argparse
import sys

import numpy as np

from orceq.datafile import read_ratio

FLAT_BAND = (1e6, 62.5e6)
MIN_BAND_POINTS = 10
SHELF_SLOPE_DB = 1.0
SHELF_MIN_DB = 0.5


def ripple_db(freq, response, band=FLAT_BAND):
    """Return the largest deviation in dB of |response| from its mean in dB over band, points taken as given."""
    freq = np.asarray(freq, float)
    gain = 20 * np.log10(np.abs(np.asarray(response, complex)))
    inside = (freq >= band[0]) & (freq <= band[1])
    if np.count_nonzero(inside) < MIN_BAND_POINTS:
        raise ValueError(f"only {np.count_nonzero(inside)} points from {band[0]:.3g} to {band[1]:.3g} Hz")
    if freq[inside][0] > band[0] * 1.1 or freq[inside][-1] < band[1] / 1.1:
        raise ValueError("the record does not reach both ends of the band")
    deviation = gain[inside] - gain[inside].mean()
    return float(np.max(np.abs(deviation)))


def boost_db(freq, response):
    """Return the peak gain in dB above the gain at the lowest frequency."""
    freq = np.asarray(freq, float)
    magnitude = np.abs(np.asarray(response, complex))
    if len(freq) < 2 or magnitude[0] == 0:
        raise ValueError("need at least 2 points and a non-zero gain at the lowest frequency")
    return float(20 * np.log10(magnitude.max() / magnitude[0]))


def shelf_db(freq, response, pole):
    """Return the gain in dB above the lowest frequency at the top of the boost shelf.

    The walk starts at the stage's boost pole and climbs while the gain rises. It stops at the
    first turn, or where the slope has fallen below SHELF_SLOPE_DB dB a decade and starts to grow
    again, so it ends on the shelf and not on the op-amp's closed-loop peak further up. A stage
    within SHELF_MIN_DB of its DC gain at the pole has no shelf and reads its gain there.
    """
    freq = np.asarray(freq, float)
    magnitude = np.abs(np.asarray(response, complex))
    if len(freq) < 2 or magnitude.shape != freq.shape or not np.all(np.isfinite(magnitude) & (magnitude > 0)):
        raise ValueError("need at least 2 points and a finite, non-zero gain at each")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increase")
    if not freq[0] < pole < freq[-1]:
        raise ValueError(f"pole {pole:.4g} Hz is outside the record")
    gain = 20 * np.log10(magnitude / magnitude[0])
    slope = np.diff(gain) / np.diff(np.log10(freq))

    # climb from the pole until the shelf turns or flattens
    index = int(np.searchsorted(freq, pole))
    if gain[index] < SHELF_MIN_DB:
        return float(gain[index])
    while index < len(slope) and slope[index] > 0:
        if slope[index] < SHELF_SLOPE_DB and index + 1 < len(slope) and slope[index + 1] > slope[index]:
            break
        index += 1
    if index == len(slope):
        raise ValueError("the gain still rises at the end of the record")
    return float(gain[index])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orceq.response", description="Measure flatness or boost of an .ac record.")
    parser.add_argument("record", help="wrdata file: frequency and H, or frequency, input and output (H = out/in)")
    parser.add_argument("--measure", choices=("ripple", "boost"), required=True)
    parser.add_argument("--name", required=True, help="figure name to print")
    args = parser.parse_args(argv)

    try:
        freq, response = read_ratio(args.record)
        value = ripple_db(freq, response) if args.measure == "ripple" else boost_db(freq, response)
    except (OSError, ValueError) as error:
        print(f"response: {error}", file=sys.stderr)
        return 1
    print(f"{args.name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
