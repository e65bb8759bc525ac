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


WEIGHTS = (1, 2, 4)


def _check_weights(freq, weights):
    freq = np.asarray(freq, float)
    if len(freq) < 2 or np.any(freq <= 0):
        raise ValueError("need at least 2 positive frequencies")
    if set(weights) != set(WEIGHTS):
        raise ValueError(f"need the admittance of weights {WEIGHTS}, got {sorted(weights)}")
    checked = {}
    for weight in WEIGHTS:
        admittance = np.asarray(weights[weight], complex)
        if admittance.shape != freq.shape:
            raise ValueError(f"weight {weight}: {admittance.size} points against {freq.size} frequencies")
        if not np.all(np.isfinite(admittance)):
            raise ValueError(f"weight {weight}: non-finite admittance")
        checked[weight] = admittance
    return freq, checked


def series_rc(freq, admittance, at):
    """Return the series resistance and capacitance that match a branch admittance at frequency at."""
    freq = np.asarray(freq, float)
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:.3g} Hz is outside the sweep ({freq[0]:.3g} to {freq[-1]:.3g} Hz)")
    impedance = 1 / np.asarray(admittance, complex)
    where = np.log(at)
    real = np.interp(where, np.log(freq), impedance.real)
    imag = np.interp(where, np.log(freq), impedance.imag)
    if imag >= 0 or real < 0:
        raise ValueError(f"branch is not a series R-C at {at:.3g} Hz (Z = {real:.4g} {imag:+.4g}j Ohm)")
    return float(real), float(-1 / (2 * np.pi * at * imag))


def kcode_branches(freq, enabled, disabled, at):
    """Return, for each k code 1 to 7, the enabled pole in Hz and the disabled load (farads, pole in Hz or None).

    enabled and disabled map each weight to the admittance of its branch driven alone at the T node,
    switched on and off. The branches are linear and share the T node, so a k code's enabled
    admittance is the sum over its set bits, and the disabled one the sum over its clear bits.
    The enabled pole is read from the enabled sum alone. The disabled sum is taken as a series
    R-C at frequency at (the stage's wp1), because an off switch leaks at low frequency and each
    resistor's own capacitance lifts the phase again at GHz.
    """
    freq, enabled = _check_weights(freq, enabled)
    _, disabled = _check_weights(freq, disabled)
    results = {}
    for code in range(1, 8):
        on = sum(enabled[weight] for bit, weight in enumerate(WEIGHTS) if code >> bit & 1)
        pole = branch_pole(freq, on)
        off = [disabled[weight] for bit, weight in enumerate(WEIGHTS) if not code >> bit & 1]
        if off:
            resistance, capacitance = series_rc(freq, sum(off), at)
            load_pole = 1 / (2 * np.pi * resistance * capacitance)
        else:
            capacitance, load_pole = 0.0, None
        results[code] = (pole, capacitance, load_pole)
    return results


def enabled_share(freq, enabled, disabled, at):
    """Return the disabled capacitance of every weight as a share of the enabled one, both at frequency at."""
    freq, enabled = _check_weights(freq, enabled)
    _, disabled = _check_weights(freq, disabled)
    return series_rc(freq, sum(disabled.values()), at)[1] / series_rc(freq, sum(enabled.values()), at)[1]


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
