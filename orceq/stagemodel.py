"""Stage model parameters from block simulations."""

import cmath
import math
import re

import numpy as np
from scipy.optimize import least_squares

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")


class ModelError(ValueError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix."""
    found = NUMBER.match(text.strip().lower())
    if not found:
        raise ModelError(f"not a SPICE number: {text!r}")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ModelError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def instance_parameters(text, name):
    """The name=value parameters of one instance line, by instance name."""
    for line in logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == name.lower():
            return {key.lower(): value for key, _, value in (token.partition("=") for token in tokens if "=" in token)}
    raise ModelError(f"no instance {name} in the netlist")


def two_pole(gain_low, gain_high, freq_high):
    """DC gain, gain-bandwidth and second pole of A0/((1 + s/w1)(1 + s/w2)) through two complex gains.

    gain_low is read far below the first pole, gain_high at freq_high. The magnitude and the phase
    at freq_high give the two pole angles in closed form. A nulling zero can leave less lag than
    one pole of that magnitude has, and then the fit keeps one pole (fp2 = 0).
    """
    a0 = abs(gain_low)
    if not a0 > 0 or not math.isfinite(a0):
        raise ModelError(f"no DC gain: {gain_low}")
    if abs(cmath.phase(gain_low)) > math.radians(10):
        raise ModelError(f"the low-frequency gain is not in phase ({math.degrees(cmath.phase(gain_low)):.1f} deg): read it lower or check the sign")
    ratio = abs(gain_high) / a0
    lag = -cmath.phase(gain_high)
    if not 0 < ratio < 1 or not 0 < lag < math.pi:
        raise ModelError(f"gain {abs(gain_high):.3g} at {-math.degrees(lag):.1f} deg at {freq_high:g} Hz is no amplifier roll-off from {a0:.3g}")

    # one pole of the same magnitude
    single = math.acos(ratio)
    if lag <= single:
        return {"a0": a0, "gbw": a0 * freq_high / math.tan(single), "fp2": 0.0}

    # pole angles from magnitude and phase
    spread = 2 * ratio - math.cos(lag)
    if not -1 <= spread <= 1:
        raise ModelError(f"gain {abs(gain_high):.3g} at {-math.degrees(lag):.1f} deg fits no two-pole response of DC gain {a0:.3g}")
    difference = math.acos(spread)
    first = (lag + difference) / 2
    second = (lag - difference) / 2
    return {"a0": a0, "gbw": a0 * freq_high / math.tan(first), "fp2": freq_high / math.tan(second)}


BANK_KEYS = ("rt", "cpt", "cfix", "cstep", "tsw", "cjr", "rleak", "ctop")
TOP_CODE = 31


def branch_admittance(freq, values, weight, enable, code):
    """Admittance at the T node of one shunt branch, as model/orceq_stage.va solves it.

    RT/weight is three equal parts with half its substrate capacitance at each inner node. The enabled parts are one
    capacitance through the switches' on-resistance (tsw / C), and the off parts one
    capacitance in series with their switches' junctions (cjr * C) and leakage (rleak * C).
    The top node's own load (ctop) does not scale with the weight, which keeps the fit unique:
    a load in proportion to the weight could trade against the junctions of the off parts.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    on = enable * weight * (values["cfix"] + values["cstep"] * code)
    off = weight * (values["cfix"] + TOP_CODE * values["cstep"]) - on
    top = (s * values["ctop"]
           + series(s * on, on / values["tsw"] + s * on * values["cjr"])
           + series(s * off, off * values["rleak"] + s * off * values["cjr"]))
    conductance = 3 * weight / values["rt"]
    substrate = s * weight * values["cpt"] / 2
    inner = substrate + series(conductance, top)
    outer = substrate + series(conductance, inner)
    return series(conductance, outer)


def series(first, second):
    """Admittance of two admittances in series, zero when either is."""
    total = first + second
    return np.where(total == 0, 0, first * second / np.where(total == 0, 1, total))


def fit_bank(freq, curves, guess):
    """One set of unit values of a stage's shunt branches through every curve at once.

    curves maps (weight, enable, code) to the admittance of that branch over freq. Each value
    is fitted in log space on the relative error, so none can change sign, and within a decade
    of its start, since the leakage can otherwise trade against the switch resistance. Returns the values
    and the worst relative error of the fit.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.size < 8 or len(curves) < 3:
        raise ModelError("the bank fit needs three curves or more over eight frequencies or more")
    for key, admittance in curves.items():
        admittance = np.asarray(admittance, dtype=complex)
        if admittance.shape != freq.shape or not np.all(np.isfinite(admittance)) or not np.all(admittance.imag > 0):
            raise ModelError(f"branch {key} has no finite capacitive admittance at every frequency")
    missing = set(BANK_KEYS) - set(guess)
    if missing:
        raise ModelError(f"no starting value for {sorted(missing)}")

    # relative error of every curve
    def error(logs):
        values = dict(zip(BANK_KEYS, np.exp(logs)))
        parts = []
        for (weight, enable, code), admittance in curves.items():
            relative = branch_admittance(freq, values, weight, enable, code) / admittance - 1
            parts += [relative.real, relative.imag]
        return np.concatenate(parts)

    # keep every value within a decade of its start, the leakage and junctions within four
    start = np.log([guess[key] for key in BANK_KEYS])
    span = np.log([1e4 if key in ("rleak", "cjr") else 10 for key in BANK_KEYS])
    with np.errstate(all="ignore"):
        found = least_squares(error, start, bounds=(start - span, start + span), method="trf", max_nfev=4000)
        worst = float(np.max(np.abs(error(found.x))))
    if not math.isfinite(worst):
        raise ModelError("the bank fit did not converge")
    return dict(zip(BANK_KEYS, (float(value) for value in np.exp(found.x)))), worst


def capacitance(admittance, freq):
    """Capacitance of an admittance at freq."""
    if not admittance.imag > 0:
        raise ModelError(f"admittance {admittance:.4g} at {freq:g} Hz is not capacitive")
    return admittance.imag / (2 * math.pi * freq)


def resistance(admittance):
    """Resistance of a real admittance."""
    if not admittance.real > 0:
        raise ModelError(f"admittance {admittance:.4g} has no positive conductance")
    return 1 / admittance.real


def pole_zero(freq, gain):
    """Pole and zero frequencies of -(1 + jf/fz)/(1 + jf/fp) through one complex gain at freq."""
    shelf = -complex(gain)
    if not shelf.imag > 0 or shelf.real == 1:
        raise ModelError(f"gain {gain:.4g} at {freq:g} Hz is no inverting boost of one pole and one zero")
    pole = shelf.imag * freq / (shelf.real - 1)
    zero = freq / (shelf.imag + shelf.real * freq / pole)
    if not pole > 0 or not zero > 0:
        raise ModelError(f"gain {gain:.4g} at {freq:g} Hz gives pole {pole:.4g} and zero {zero:.4g} Hz")
    return pole, zero
