import numpy as np
import pytest

from orceq import response

FREQ = np.logspace(5, 9.5, 901)
POLE = 4e6


def stage(k, peak=140e6, q=1.5):
    """A boost shelf of k above POLE times the op-amp's closed-loop pair at peak."""
    s = 2j * np.pi * FREQ
    shelf = (1 + s * k / (2 * np.pi * POLE)) / (1 + s / (2 * np.pi * POLE))
    w0 = 2 * np.pi * peak
    return shelf * w0 ** 2 / (s ** 2 + s * w0 / q + w0 ** 2)


def test_shelf_stops_below_the_closed_loop_peak():
    print("shelf of k = 2 under a 140 MHz closed-loop peak")
    value = stage(2.0, q=1.0)
    assert response.shelf_db(FREQ, value, POLE) == pytest.approx(20 * np.log10(2), abs=0.1)
    assert response.boost_db(FREQ, value) > 20 * np.log10(2) + 1


def test_flat_stage_reads_no_shelf():
    print("flat stage under the same peak")
    value = stage(1.0)
    assert response.shelf_db(FREQ, value, POLE) == pytest.approx(0, abs=0.05)
    assert response.boost_db(FREQ, value) > 3


def test_shelf_that_runs_into_the_peak_reads_the_peak():
    print("shelf whose pole sits at the closed-loop pair")
    value = stage(3.0, peak=8e6, q=0.8)
    assert response.shelf_db(FREQ, value, POLE) == pytest.approx(response.boost_db(FREQ, value), abs=0.05)


def test_shelf_of_a_cut_stage():
    print("stage with half the boost")
    assert response.shelf_db(FREQ, stage(1.5), POLE) < response.shelf_db(FREQ, stage(3.0), POLE) - 5


def test_shelf_refuses_pole_outside_record():
    print("pole outside the record")
    with pytest.raises(ValueError, match="outside"):
        response.shelf_db(FREQ, stage(2.0), 1e10)


def test_shelf_refuses_record_that_ends_rising():
    print("record that ends while the gain still rises")
    short = FREQ < 10e6
    with pytest.raises(ValueError, match="rises"):
        response.shelf_db(FREQ[short], stage(3.0)[short], POLE)


def test_shelf_refuses_zero_gain():
    print("a zero in the record")
    value = stage(2.0)
    value[10] = 0
    with pytest.raises(ValueError):
        response.shelf_db(FREQ, value, POLE)
