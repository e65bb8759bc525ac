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


def branch_impedance(freq, resistance, capacitance, substrate, node):
    """RT in series with C, RT's substrate capacitance lumped at its middle, and a capacitance across the pair."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    half = resistance / 2
    return 1 / (s * node + 1 / (half + 1 / (s * substrate + 1 / (half + 1 / (s * capacitance)))))


def unit_branch(freq, impedance, code):
    """One unit branch's RT, C and substrate capacitance, and the T node's own capacitance.

    The k code's n units have equal time constants, so together they act as RT/n, n*C and n*Cp.
    The disabled branches and the wiring load the T node as one capacitance.
    """
    if not isinstance(code, int) or not 1 <= code <= 7:
        raise ModelError(f"k code {code} has no branch to read")
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.size < 4 or freq.shape != impedance.shape or not np.all(np.isfinite(impedance)):
        raise ModelError("the branch needs finite impedances at four frequencies or more")

    # start from a series RC at the lowest frequency
    low = int(np.argmin(freq))
    if not impedance[low].real > 0 or not impedance[low].imag < 0:
        raise ModelError(f"impedance {impedance[low]:.4g} at {freq[low]:g} Hz is no series RC")
    start = np.log([impedance[low].real, -1 / (2 * np.pi * freq[low] * impedance[low].imag), 1e-14, 1e-15])

    # fit relative error over the band
    def error(logs):
        fit = branch_impedance(freq, *np.exp(logs))
        relative = (fit - impedance) / np.abs(impedance)
        return np.concatenate([relative.real, relative.imag])
    with np.errstate(all="ignore"):
        found = least_squares(error, start, method="lm")
        worst = np.max(np.abs(error(found.x)))
    if not worst <= 0.02:
        raise ModelError(f"the branch fits no RT, C, Cp and Ct within 2% (worst {worst:.3f})")
    resistance, capacitance, substrate, node = np.exp(found.x)
    return float(resistance * code), float(capacitance / code), float(substrate / code), float(node)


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
