"""Boost pole and stage zero."""

import argparse
import sys

import numpy as np

from orceq.datafile import read_ratio


def _log_crossing(freq, curve, level, index):
    """Frequency where curve passes level between index and index + 1, linear in log frequency."""
    fraction = (level - curve[index]) / (curve[index + 1] - curve[index])
    low, high = np.log(freq[index]), np.log(freq[index + 1])
    return float(np.exp(low + fraction * (high - low)))


def branch_pole(freq, admittance):
    """Return the frequency in Hz where the phase of a series R-C branch admittance falls through 45 deg."""
    freq = np.asarray(freq, float)
    admittance = np.asarray(admittance, complex)
    if len(freq) < 2 or np.any(freq <= 0):
        raise ValueError("need at least 2 positive frequencies")

    # A passive branch never shows negative conductance, so a sign slip in the current is refused here.
    if np.any(admittance.real < 0):
        raise ValueError("negative branch conductance, check the sign of the current")

    phase = np.degrees(np.angle(admittance))
    falls = np.nonzero((phase[:-1] >= 45) & (phase[1:] < 45))[0]
    if len(falls) == 0:
        raise ValueError(f"admittance phase never falls through 45 deg ({phase.min():.1f} to {phase.max():.1f} deg)")
    return _log_crossing(freq, phase, 45.0, falls[0])


def stage_zero(freq, response, k):
    """Return the zero in Hz of a shelf response of high-frequency gain k.

    An ideal shelf (1 + s/wz)/(1 + s/(k*wz)) is k*sqrt(2/(1 + k^2)) times its DC gain exactly at wz,
    so the first rise through that level is taken, with the DC gain read at the lowest frequency.
    """
    freq = np.asarray(freq, float)
    magnitude = np.abs(np.asarray(response, complex))
    if len(freq) < 2 or np.any(freq <= 0):
        raise ValueError("need at least 2 positive frequencies")
    if k <= 1:
        raise ValueError(f"k = {k} has no zero")
    if magnitude[0] == 0:
        raise ValueError("zero gain at the lowest frequency")

    level = 20 * np.log10(k * np.sqrt(2 / (1 + k**2)))
    gain_db = 20 * np.log10(magnitude / magnitude[0])
    rises = np.nonzero((gain_db[:-1] < level) & (gain_db[1:] >= level))[0]
    if len(rises) == 0:
        raise ValueError(f"response never rises through {level:.3f} dB above its DC gain")
    return _log_crossing(freq, gain_db, level, rises[0])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m orceq.pole", description="Measure a boost pole from its shunt branch admittance.")
    parser.add_argument("branch", help="wrdata file: frequency and Y, or frequency, V and I (Y = I/V)")
    parser.add_argument("--target", type=float, required=True, help="wp1 target in Hz")
    parser.add_argument("--stage", help="wrdata file: frequency and H, or frequency, input and output (H = out/in)")
    parser.add_argument("--k", type=float, help="stage high-frequency gain, needed with --stage")
    args = parser.parse_args(argv)
    if args.stage and args.k is None:
        parser.error("--stage needs --k")

    try:
        freq, admittance = read_ratio(args.branch)
        pole = branch_pole(freq, admittance)
        if args.stage:
            freq, response = read_ratio(args.stage)
            zero = stage_zero(freq, response, args.k)
    except (OSError, ValueError) as error:
        print(f"pole: {error}", file=sys.stderr)
        return 1
    print(f"wp1_hz = {pole:.6e}")
    print(f"wp1_error_pct = {100 * (pole / args.target - 1):.3f}")
    if args.stage:
        print(f"zero_hz = {zero:.6e}")
        print(f"k_zero_hz = {args.k * zero:.6e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
