import numpy as np
import pytest

from orceq import shelf

RA, RB = 2.8e3, 1.2e3
RAB = RA * RB / (RA + RB)


def stage(freq, branches, ri=4e3):
    """Ideal inverting stage with series R-C branches (R, C) on its T node."""
    s = 2j * np.pi * np.asarray(freq)
    admittance = sum(s * c / (1 + s * r * c) for r, c in branches)
    return -(RA + RB + RA * RB * admittance) / ri


def sweep(target):
    return np.logspace(np.log10(target / 30), np.log10(target * 30), 61)


def test_enabled_and_disabled_branches():
    # stage 2 at k code 2: RT/2 with 2C enabled, and weights 1 and 4 off with 12% of their C
    rt, c = 1680.0, 1.039e-12
    freq = sweep(90e6)
    response = stage(freq, [(rt / 2, 2 * c), (rt / 5, 5 * 0.12 * c)])
    wp1, k, error, other = shelf.wp1_and_k(freq, response, 90e6, 2)
    assert wp1 == pytest.approx(1 / (2 * np.pi * rt * c), rel=1e-3)
    assert k == pytest.approx(1 + 2 * RAB / rt, rel=1e-3)
    assert other == pytest.approx(1 / (2 * np.pi * rt * 0.12 * c), rel=1e-2)
    assert error < 1e-3


def test_larger_fast_term_is_not_taken_for_wp1():
    # the faster term carries more conductance than the slow one, in either order of the list
    freq = sweep(4e6)
    slow, fast = (11.43e3, 3.48e-12), (11.43e3 / 6, 6 * 0.1 * 3.48e-12)
    for branches in ([slow, fast], [fast, slow]):
        wp1, k, _, other = shelf.wp1_and_k(freq, stage(freq, branches, ri=16e3), 4e6, 1)
        assert wp1 == pytest.approx(1 / (2 * np.pi * slow[0] * slow[1]), rel=1e-3)
        assert k == pytest.approx(1 + RAB / slow[0], rel=1e-3)
        assert other > 5 * wp1


def test_one_branch_is_not_split():
    rt, c = 2333.0, 0.559e-12
    freq = sweep(120e6)
    wp1, k, error, other = shelf.wp1_and_k(freq, stage(freq, [(rt / 7, 7 * c)]), 120e6, 7)
    assert wp1 == pytest.approx(1 / (2 * np.pi * rt * c), rel=1e-4)
    assert k == pytest.approx(1 + 7 * RAB / rt, rel=1e-4)
    assert other is None
    assert error < 1e-4


def test_k_code_zero_has_no_pole():
    rt, c = 1680.0, 1.039e-12
    freq = sweep(90e6)
    wp1, k, _, other = shelf.wp1_and_k(freq, stage(freq, [(rt / 7, 7 * 0.12 * c)]), 90e6, 0)
    assert wp1 is None and k == 1
    assert other == pytest.approx(1 / (2 * np.pi * rt * 0.12 * c), rel=1e-2)


def test_non_inverting_stage_reads_the_same():
    rt, c = 1680.0, 1.039e-12
    freq = sweep(90e6)
    wp1, k, _, _ = shelf.wp1_and_k(freq, -stage(freq, [(rt / 2, 2 * c)]), 90e6, 2)
    assert wp1 == pytest.approx(1 / (2 * np.pi * rt * c), rel=1e-3)
    assert k == pytest.approx(2.0, rel=1e-3)


@pytest.mark.parametrize("case", ["short", "nan", "zero", "descending", "guess", "quadrature", "kcode"])
def test_refuses_garbled_input(case):
    freq = sweep(90e6)
    response = stage(freq, [(840.0, 2.078e-12)])
    k_code, guess = 2, 90e6
    if case == "short":
        freq, response = freq[:5], response[:5]
    elif case == "nan":
        response[10] = np.nan
    elif case == "zero":
        response[3] = 0
    elif case == "descending":
        freq = freq[::-1]
    elif case == "guess":
        guess = 1e12
    elif case == "quadrature":
        response = response * 1j
    else:
        k_code = 8
    with pytest.raises(ValueError):
        shelf.wp1_and_k(freq, response, guess, k_code)
