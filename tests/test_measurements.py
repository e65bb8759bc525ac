import numpy as np
import pytest

from conftest import CASES
from orceq import datafile, eye, hd3, pole, response, settle
from orceq.pam5 import PERIOD, symbols


# Eye

def pam5_waveform(levels, start, gain, delay, isi=0.0, points=32):
    """Ideal settled levels with one tap of ISI from the previous symbol, delayed by a whole number of symbols."""
    time = np.arange((len(levels) + delay + 2) * points) * PERIOD / points
    index = np.clip(((time - start) // PERIOD).astype(int) - delay, 0, len(levels) - 1)
    value = gain * (np.asarray(levels)[index] + isi * np.asarray(levels)[np.maximum(index - 1, 0)])
    return time, value


def test_eye_clean_signal_is_fully_open():
    levels = symbols(120)
    time, value = pam5_waveform(levels, 0.0, 0.1, 3)
    result = eye.measure(time, value, levels, 0.0, 1, 10, 100, range(0, 6))
    assert result["eye_pct"] == pytest.approx(100, abs=0.5)
    assert result["latency"] == 3


def test_eye_isi_closes_by_twice_the_tap():
    # a tap of 0.1 of the previous symbol spans +-0.2 of a level each side, so 60% is left
    levels = symbols(200)
    time, value = pam5_waveform(levels, 0.0, 0.05, 1, isi=0.1)
    result = eye.measure(time, value, levels, 0.0, 1, 10, 150, range(0, 4))
    assert result["eye_pct"] == pytest.approx(60, abs=1.5)


def test_eye_wrong_polarity_reads_closed():
    levels = symbols(120)
    time, value = pam5_waveform(levels, 0.0, 0.1, 2)
    assert eye.measure(time, -value, levels, 0.0, -1, 10, 100, range(0, 4))["eye_pct"] > 99
    assert eye.measure(time, -value, levels, 0.0, 1, 10, 100, range(0, 4))["eye_pct"] < 0


PHASES = 64


def mapped_waveform(levels, values, delay, isi=lambda phase: 0.0):
    """One point at each of the eye's 64 phases, level j at values[j + 2] plus isi(phase) times the previous level."""
    levels = np.asarray(levels)
    sample = np.arange((len(levels) + delay + 2) * PHASES)
    index = np.clip(sample // PHASES - delay, 0, len(levels) - 1)
    ramp = np.array([isi(phase) for phase in range(PHASES)])[sample % PHASES]
    value = np.asarray(values)[levels[index] + 2] + ramp * levels[np.maximum(index - 1, 0)]
    return sample * PERIOD / PHASES, value


@pytest.mark.parametrize("values, worst", [([-2, -1, 0, 1, 1.6], 3), ([-1.6, -1, 0, 1, 2], 0)], ids=["top", "bottom"])
def test_eye_compressed_outer_level_is_the_worst(values, worst):
    # the compressed step of 0.6 against a mean spacing of (1.6 + 2) / 4 = 0.9
    levels = symbols(200)
    time, value = mapped_waveform(levels, values, 2)
    result = eye.measure(time, value, levels, 0.0, 1, 10, 150, range(0, 4))
    assert result["eye_pct"] == pytest.approx(200 / 3, abs=1e-6)
    assert result["worst_opening"] == worst
    assert result["latency"] == 2


def test_eye_picks_the_phase_without_isi():
    # The tap of the previous symbol grows by 0.01 a phase either side of phase 24 (3 ns), so the
    # eye there is the compressed bottom step alone and every other phase reads lower.
    levels = symbols(200)
    time, value = mapped_waveform(levels, [-1.6, -1, 0, 1, 2], 1, isi=lambda phase: 0.01 * abs(phase - 24))
    result = eye.measure(time, value, levels, 0.0, 1, 10, 150, range(0, 4))
    assert result["phase_s"] == pytest.approx(24 * PERIOD / PHASES, rel=1e-9)
    assert result["eye_pct"] == pytest.approx(200 / 3, abs=1e-6)
    assert result["worst_opening"] == 0
    assert result["latency"] == 1


def test_eye_short_record_fails():
    levels = symbols(120)
    time, value = pam5_waveform(levels, 0.0, 0.1, 0)
    with pytest.raises(ValueError):
        eye.measure(time[: len(time) // 2], value[: len(time) // 2], levels, 0.0, 1, 10, 100, range(0, 2))


def test_eye_record_one_latency_short_fails():
    # the record reaches the last symbol at latency 2 but not at latency 3
    levels = symbols(120)
    time, value = mapped_waveform(levels, [-2, -1, 0, 1, 2], 0)
    keep = time <= (10 + 100 + 2) * PERIOD
    assert eye.measure(time[keep], value[keep], levels, 0.0, 1, 10, 100, range(0, 3))["eye_pct"] == pytest.approx(100)
    with pytest.raises(ValueError, match="latency 3"):
        eye.measure(time[keep], value[keep], levels, 0.0, 1, 10, 100, range(0, 4))


def test_eye_cli_fails_on_garbled_file(tmp_path):
    symbols_file = tmp_path / "symbols.txt"
    symbols_file.write_text("".join(f"{level}\n" for level in symbols(50)))
    assert eye.main([str(CASES / "garbled_tran.dat"), str(symbols_file), "--start", "0", "--polarity", "1", "--latency", "0", "1"]) == 1
    assert eye.main([str(tmp_path / "missing.dat"), str(symbols_file), "--start", "0", "--polarity", "1", "--latency", "0", "1"]) == 1


# Boost pole

def rc_branch(freq, resistance, capacitance):
    return 1 / (resistance + 1 / (2j * np.pi * freq * capacitance))


def test_branch_pole_known_rc():
    freq = np.logspace(5, 10, 501)
    assert pole.branch_pole(freq, rc_branch(freq, 1e3, 1e-12)) == pytest.approx(1 / (2 * np.pi * 1e-9), rel=2e-3)


def test_branch_pole_tracks_capacitance():
    freq = np.logspace(5, 10, 501)
    assert pole.branch_pole(freq, rc_branch(freq, 1e3, 2e-12)) == pytest.approx(1 / (2 * np.pi * 2e-9), rel=2e-3)


def test_branch_pole_refuses_swapped_sign():
    freq = np.logspace(5, 10, 101)
    with pytest.raises(ValueError):
        pole.branch_pole(freq, -rc_branch(freq, 1e3, 1e-12))


def test_pole_from_committed_case():
    freq, admittance = datafile.read_ratio(CASES / "rc_branch_ac.dat")
    assert pole.branch_pole(freq, admittance) > 0


# k bank with disabled branches

def kbank_branches(freq, resistance, capacitance, share):
    """Unit branches RT/w with w*C when on, and RT/w with share*w*C when off."""
    enabled = {weight: rc_branch(freq, resistance / weight, weight * capacitance) for weight in pole.WEIGHTS}
    disabled = {weight: rc_branch(freq, resistance / weight, share * weight * capacitance) for weight in pole.WEIGHTS}
    return enabled, disabled


def test_kcode_branches_read_the_enabled_pole_at_every_code():
    freq = np.logspace(5, 11, 1201)
    wp1 = 1 / (2 * np.pi * 2e3 * 0.6e-12)
    enabled, disabled = kbank_branches(freq, 2e3, 0.6e-12, 0.12)
    codes = pole.kcode_branches(freq, enabled, disabled, wp1)
    for code, (found, _, _) in codes.items():
        assert found == pytest.approx(wp1, rel=2e-3), f"k code {code}"

    # the whole admittance at k code 1 reads well away from the enabled pole
    whole = enabled[1] + disabled[2] + disabled[4]
    assert abs(pole.branch_pole(freq, whole) / wp1 - 1) > 0.05


def test_kcode_branches_disabled_load_and_pole():
    freq = np.logspace(5, 11, 1201)
    wp1 = 1 / (2 * np.pi * 2e3 * 0.6e-12)
    enabled, disabled = kbank_branches(freq, 2e3, 0.6e-12, 0.12)
    codes = pole.kcode_branches(freq, enabled, disabled, wp1)
    assert codes[1][1] == pytest.approx(0.12 * 6 * 0.6e-12, rel=1e-2)
    assert codes[6][1] == pytest.approx(0.12 * 0.6e-12, rel=1e-3)
    assert codes[6][2] == pytest.approx(1 / (2 * np.pi * 2e3 * 0.12 * 0.6e-12), rel=1e-3)
    assert codes[7][1:] == (0.0, None)


def test_enabled_share_known_answer():
    freq = np.logspace(5, 11, 1201)
    enabled, disabled = kbank_branches(freq, 2e3, 0.6e-12, 0.05)
    assert pole.enabled_share(freq, enabled, disabled, 1e8) == pytest.approx(0.05, rel=2e-2)
    enabled, disabled = kbank_branches(freq, 2e3, 0.6e-12, 0.10)
    assert pole.enabled_share(freq, enabled, disabled, 1e8) == pytest.approx(0.10, rel=2e-2)


def test_kcode_branches_refuse_garbled_input():
    freq = np.logspace(5, 11, 301)
    enabled, disabled = kbank_branches(freq, 2e3, 0.6e-12, 0.12)
    with pytest.raises(ValueError):
        pole.kcode_branches(freq, {1: enabled[1], 2: enabled[2]}, disabled, 1e8)
    with pytest.raises(ValueError):
        pole.kcode_branches(freq, enabled, {**disabled, 4: disabled[4][:-1]}, 1e8)
    with pytest.raises(ValueError):
        pole.kcode_branches(freq, {**enabled, 2: np.full(freq.shape, np.nan + 0j)}, disabled, 1e8)
    with pytest.raises(ValueError):
        pole.kcode_branches(freq, enabled, {weight: -value for weight, value in disabled.items()}, 1e8)
    with pytest.raises(ValueError):
        pole.kcode_branches(freq, enabled, disabled, 1e12)


def test_stage_zero_of_ideal_shelf():
    freq = np.logspace(4, 9, 1001)
    zero, k = 1e6, 3.0
    shelf = (1 + 1j * freq / zero) / (1 + 1j * freq / (k * zero))
    assert pole.stage_zero(freq, shelf, k) == pytest.approx(zero, rel=2e-3)


# Settling

def test_settle_exponential():
    time = np.linspace(0, 2e-6, 20001)
    value = 0.5 * (1 - np.exp(-np.maximum(time - 1e-7, 0) / 4e-8))
    # 1% of the final value is reached after ln(100) time constants
    assert settle.settle_time(time, value, 1e-7, (1.5e-6, 2e-6)) == pytest.approx(4e-8 * np.log(100), rel=5e-3)


def test_settle_negative_output_band_uses_magnitude():
    time = np.linspace(0, 2e-6, 20001)
    value = -0.5 * (1 - np.exp(-np.maximum(time - 1e-7, 0) / 4e-8))
    assert settle.settle_time(time, value, 1e-7, (1.5e-6, 2e-6)) == pytest.approx(4e-8 * np.log(100), rel=5e-3)


def test_settle_unsettled_record_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        settle.settle_time(time, np.sin(2e7 * time), 0.0, (0.8e-6, 1e-6))


# HD3

def test_hd3_known_harmonic():
    freq = 10e6
    time = np.linspace(0, 1e-6, 40001)
    value = np.sin(2 * np.pi * freq * time) + 0.01 * np.sin(6 * np.pi * freq * time)
    level, amplitude = hd3.hd3_dbc(time, value, freq, 0.0, 10, 4096)
    assert level == pytest.approx(-40, abs=0.05)
    assert amplitude == pytest.approx(1, rel=1e-3)


def test_hd3_refuses_incoherent_record():
    time = np.linspace(0, 1e-6, 40001)
    with pytest.raises(ValueError):
        hd3.hd3_dbc(time, np.sin(2 * np.pi * 1e7 * time), 1e7, 0.0, 9.5, 4096)


def test_hd3_record_past_the_waveform_fails():
    time = np.linspace(0, 1e-6, 40001)
    value = np.sin(2 * np.pi * 1e7 * time)
    assert hd3.hd3_dbc(time, value, 1e7, 0.6e-6, 4, 4096)[1] == pytest.approx(1, rel=1e-3)
    with pytest.raises(ValueError, match="outside the waveform"):
        hd3.hd3_dbc(time, value, 1e7, 0.6e-6, 5, 4096)


# Flatness and boost

def test_ripple_of_a_tilt():
    # 6 dB per decade over 1 to 62.5 MHz on a log grid deviates from its mean by half the span
    freq = np.logspace(6, np.log10(62.5e6), 201)
    tilt = 10 ** (0.3 * np.log10(freq / 1e6))
    assert response.ripple_db(freq, tilt) == pytest.approx(6 * np.log10(62.5) / 2, rel=1e-3)


def test_ripple_ignores_points_outside_the_band():
    freq = np.logspace(5, 9, 401)
    value = np.where((freq >= 1e6) & (freq <= 62.5e6), 1.0, 100.0)
    assert response.ripple_db(freq, value) == pytest.approx(0, abs=1e-9)


def test_ripple_refuses_short_record():
    freq = np.logspace(6, 7, 50)
    with pytest.raises(ValueError):
        response.ripple_db(freq, np.ones(50))


def test_boost_of_ideal_shelf():
    freq = np.logspace(3, 10, 701)
    shelf = (1 + 1j * freq / 1e6) / (1 + 1j * freq / 3e6)
    assert response.boost_db(freq, shelf) == pytest.approx(20 * np.log10(3), abs=0.01)
    assert response.boost_db(freq, 1 / shelf) == pytest.approx(0, abs=1e-9)


def test_response_cli_fails_on_garbled_file():
    assert response.main([str(CASES / "garbled_tran.dat"), "--measure", "ripple", "--name", "x"]) == 1
