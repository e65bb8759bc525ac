"""Boost pole and k from a stage response."""

import numpy as np
from scipy.optimize import least_squares


def _terms(params, omega, count):
    values = np.zeros_like(omega, dtype=complex)
    for index in range(count):
        amount, tau = np.exp(params[1 + 2 * index]), np.exp(params[2 + 2 * index])
        values += amount * 1j * omega * tau / (1 + 1j * omega * tau)
    return values


def shelf_terms(freq, response, pole_guess, count=2):
    """Fit H0·(1 + sum of a·sτ/(1 + sτ)) to a stage response and return H0, the terms and the worst error.

    Each term is one series R-C branch on the T node seen through Ra||Rb: a is (Ra||Rb)/R and
    1/(2πτ) its pole. The enabled branches are the slowest term, so its pole is wp1 and 1 + its a
    is k; the disabled branches and RT's own capacitance take the faster ones. The terms come back slowest first as (a, pole in Hz), and the
    error is the largest of |fit - response|/|response| over the sweep.
    """
    freq = np.asarray(freq, float)
    response = np.asarray(response, complex)
    if freq.ndim != 1 or response.shape != freq.shape:
        raise ValueError(f"{response.size} response points against {freq.size} frequencies")
    if len(freq) < 3 * count + 1:
        raise ValueError(f"need at least {3 * count + 1} points for {count} terms, got {len(freq)}")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    if not np.all(np.isfinite(response)) or np.any(response == 0):
        raise ValueError("response has a zero or non-finite point")
    if not freq[0] < pole_guess < freq[-1]:
        raise ValueError(f"pole guess {pole_guess:.4g} Hz is outside the sweep")
    if count not in (1, 2, 3):
        raise ValueError(f"one to three terms, not {count}")

    # A shelf starts in phase or in antiphase with its DC gain, never in quadrature.
    gain0 = response[0]
    if abs(gain0.imag) > 0.2 * abs(gain0.real):
        raise ValueError(f"lowest point is {np.degrees(np.angle(gain0)):.1f} deg off the real axis: sweep lower")

    omega = 2 * np.pi * freq
    weight = 1 / np.abs(response)

    def residual(params):
        error = (params[0] * (1 + _terms(params, omega, count)) - response) * weight
        return np.concatenate([error.real, error.imag])

    # start from the guess, the faster terms tried at three speeds
    excess = response / gain0.real - 1
    first_amount = max(2 * np.interp(np.log(pole_guess), np.log(freq), excess.real), 1e-3)
    first_tau = 1 / (2 * np.pi * pole_guess)
    speeds = {1: [()], 2: [(3,), (10,), (30,)], 3: [(3, 30), (10, 100), (5, 50)]}[count]
    starts = []
    for ratios in speeds:
        start = [gain0.real, np.log(first_amount), np.log(first_tau)]
        for ratio in ratios:
            start += [np.log(first_amount), np.log(first_tau / ratio)]
        starts.append(start)
    low = 1 / (2 * np.pi * freq[-1] * 1e3)
    high = 1 / (2 * np.pi * freq[0] / 1e3)
    lower = [-np.inf] + [np.log(1e-6), np.log(low)] * count
    upper = [np.inf] + [np.log(1e4), np.log(high)] * count
    best = None
    for start in starts:
        fit = least_squares(residual, start, bounds=(lower, upper), x_scale="jac")
        if best is None or fit.cost < best.cost:
            best = fit

    terms = sorted(((float(np.exp(best.x[1 + 2 * index])), float(1 / (2 * np.pi * np.exp(best.x[2 + 2 * index]))))
                    for index in range(count)), key=lambda term: term[1])
    model = best.x[0] * (1 + _terms(best.x, omega, count))
    error = float(np.max(np.abs(model - response) / np.abs(response)))
    return float(best.x[0]), terms, error


def merged(terms, ratio=1.05):
    """Terms whose poles lie within ratio of each other joined into one, since they are one branch split by the fit."""
    joined = []
    for amount, pole in terms:
        if joined and pole < joined[-1][1] * ratio:
            total = joined[-1][0] + amount
            joined[-1] = (total, joined[-1][1] ** (joined[-1][0] / total) * pole ** (amount / total))
        else:
            joined.append((amount, pole))
    return joined


def wp1_and_k(freq, response, pole_guess, k_code, tolerance=0.002, most=3):
    """wp1 in Hz, k, the fit error and the next pole in Hz (or None) of a stage at one k code.

    Terms are added one at a time until the fit is within tolerance. k code 0 has no enabled
    branch, so wp1 is None, k is 1, and the next pole is the slowest of the disabled load.
    """
    if not 0 <= k_code <= 7:
        raise ValueError(f"k code {k_code} outside 0 to 7")
    for count in range(1, most + 1):
        _, terms, error = shelf_terms(freq, response, pole_guess, count)
        if error <= tolerance:
            break
    terms = merged(terms)
    if k_code == 0:
        return None, 1.0, error, terms[0][1]
    return terms[0][1], 1 + terms[0][0], error, terms[1][1] if len(terms) > 1 else None
