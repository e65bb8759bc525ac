"""Held common-mode measurement."""

import numpy as np
import pytest

from orceq.held import held_at, held_deviation


def record():
    time = np.linspace(0, 10e-6, 10001)
    value = np.full_like(time, 0.70)
    return time, value


def test_largest_deviation_and_its_time():
    time, value = record()
    value[(time > 4e-6) & (time < 4.5e-6)] = 0.73
    value[(time > 6e-6) & (time < 6.2e-6)] = 0.68
    deviation, when = held_deviation(time, value, (0.5e-6, 1.5e-6), (2e-6, 9e-6))
    assert deviation == pytest.approx(0.03, abs=1e-9)
    assert 4e-6 < when < 4.5e-6


def test_negative_excursion_wins_when_larger():
    time, value = record()
    value[(time > 4e-6) & (time < 4.5e-6)] = 0.71
    value[(time > 6e-6) & (time < 6.2e-6)] = 0.65
    deviation, when = held_deviation(time, value, (0.5e-6, 1.5e-6), (2e-6, 9e-6))
    assert deviation == pytest.approx(0.05, abs=1e-9)
    assert 6e-6 < when < 6.2e-6


def test_outside_the_sleep_is_ignored():
    time, value = record()
    value[time > 9.5e-6] = 0.9
    deviation, _ = held_deviation(time, value, (0.5e-6, 1.5e-6), (2e-6, 9e-6))
    assert deviation == pytest.approx(0, abs=1e-12)


def test_active_level_is_the_window_mean():
    time, value = record()
    value[time < 1e-6] = 0.60
    deviation, _ = held_deviation(time, value, (0.5e-6, 1.5e-6), (2e-6, 9e-6))
    assert deviation == pytest.approx(0.05, abs=2e-4)


@pytest.mark.parametrize("active, sleep", [((0.5e-6, 1.5e-6), (2e-6, 12e-6)), ((1.5e-6, 0.5e-6), (2e-6, 9e-6))])
def test_bad_windows_fail(active, sleep):
    time, value = record()
    with pytest.raises(ValueError):
        held_deviation(time, value, active, sleep)


@pytest.mark.parametrize("read", [lambda time, value: held_deviation(time, value, (0.5e-6, 1.5e-6), (2e-6, 9e-6)),
                                  lambda time, value: held_at(time, value, (0.5e-6, 1.5e-6), 4e-6)],
                         ids=["held_deviation", "held_at"])
@pytest.mark.parametrize("bad", [np.nan, np.inf])
def test_garbled_record_fails(read, bad):
    time, value = record()
    value[100] = bad
    with pytest.raises(ValueError):
        read(time, value)
    with pytest.raises(ValueError):
        read(time[:5], record()[1])


def test_held_at_reads_one_moment():
    time, value = record()
    value[time > 2e-6] = 0.70 - 0.01 * (time[time > 2e-6] - 2e-6) / 1e-6
    assert held_at(time, value, (0.5e-6, 1.5e-6), 4e-6) == pytest.approx(0.02, abs=1e-9)
    assert held_at(time, value, (0.5e-6, 1.5e-6), 6.5e-6) == pytest.approx(0.045, abs=1e-9)


def test_held_at_interpolates_between_samples():
    time = np.array([0, 1e-6, 2e-6, 3e-6])
    value = np.array([0.7, 0.7, 0.7, 0.8])
    assert held_at(time, value, (0, 2e-6), 2.25e-6) == pytest.approx(0.025, abs=1e-12)


@pytest.mark.parametrize("active, moment", [((0.5e-6, 1.5e-6), 11e-6), ((0.5e-6, 1.5e-6), 1e-6), ((1.5e-6, 0.5e-6), 4e-6)])
def test_held_at_bad_windows_fail(active, moment):
    time, value = record()
    with pytest.raises(ValueError):
        held_at(time, value, active, moment)
