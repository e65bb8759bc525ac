import math

import numpy as np
import pytest

from orceq.stagemodel import (ModelError, branch_admittance, capacitance, fit_bank, instance_parameters, resistance,
                              spice_number, two_pole)


def amplifier(a0, gbw, fp2, freq):
    s = 1j * freq
    second = 1 + s / fp2 if fp2 else 1
    return a0 / ((1 + s * a0 / gbw) * second)


# Op-amp poles

def test_two_pole_known_answer():
    gain = two_pole(amplifier(150, 2.4e9, 3e9, 100e3), amplifier(150, 2.4e9, 3e9, 200e6), 200e6)
    print("fitted", gain)
    assert gain["a0"] == pytest.approx(150, rel=1e-3)
    assert gain["gbw"] == pytest.approx(2.4e9, rel=1e-3)
    assert gain["fp2"] == pytest.approx(3e9, rel=1e-3)


def test_two_pole_keeps_one_pole_when_lag_is_short():
    gain = two_pole(amplifier(150, 1.6e9, 0, 100e3), amplifier(150, 1.6e9, 0, 200e6) * complex(math.cos(0.05), math.sin(0.05)), 200e6)
    assert gain["fp2"] == 0
    assert gain["gbw"] == pytest.approx(1.6e9, rel=0.01)


def test_two_pole_rejects_inverted_gain():
    with pytest.raises(ModelError):
        two_pole(-amplifier(150, 2.4e9, 3e9, 100e3), amplifier(150, 2.4e9, 3e9, 200e6), 200e6)


def test_two_pole_rejects_gain_above_dc():
    with pytest.raises(ModelError):
        two_pole(10 + 0j, 20 - 5j, 200e6)


# Shunt branches

BANK = {"rt": 2e3, "cpt": 40e-15, "cfix": 0.72e-12, "cstep": 0.75e-12 / 31, "tsw": 25e-12, "cjr": 0.12,
        "rleak": 2e5, "ctop": 5e-15}


def bank_curves(values, freq):
    return {(weight, enable, code): branch_admittance(freq, values, weight, enable, code)
            for weight in (1, 2, 4) for enable, code in ((1, 0), (1, 31), (0, 0))}


def test_branch_admittance_known_answer():
    values = dict(BANK, cpt=0, tsw=1e-18, cjr=0, rleak=0, ctop=0)
    freq = np.array([1e6, 1e8])
    # two units at code 16 are RT/2 in series with 2*(0.72 + 16*0.75/31) pF
    c = 2 * (0.72e-12 + 16 * 0.75e-12 / 31)
    expected = 1 / (1e3 + 1 / (2j * np.pi * freq * c))
    assert branch_admittance(freq, values, 2, 1, 16) == pytest.approx(expected, rel=1e-6)
    # a disabled branch with no junction carries nothing
    assert np.all(np.abs(branch_admittance(freq, values, 4, 0, 16)) < 1e-12)


def test_fit_bank_known_answer():
    freq = np.logspace(5, 9, 41)
    guess = {key: value * (1.6 if index % 2 else 0.7) for index, (key, value) in enumerate(BANK.items())}
    found, worst = fit_bank(freq, bank_curves(BANK, freq), guess)
    print("fitted", found, worst)
    assert worst < 1e-4
    for key in ("rt", "cfix", "cstep", "tsw", "cjr", "ctop", "cpt"):
        assert found[key] == pytest.approx(BANK[key], rel=0.01), key
    assert found["rleak"] == pytest.approx(BANK["rleak"], rel=0.05)


def test_fit_bank_rejects_garbled_curves():
    freq = np.logspace(5, 9, 41)
    curves = bank_curves(BANK, freq)
    with pytest.raises(ModelError):
        fit_bank(freq, {key: np.conj(value) for key, value in curves.items()}, BANK)
    with pytest.raises(ModelError):
        fit_bank(freq[:4], {key: value[:4] for key, value in curves.items()}, BANK)
    with pytest.raises(ModelError):
        fit_bank(freq, curves, {key: value for key, value in BANK.items() if key != "tsw"})


# Passives

def test_resistance_and_capacitance_known_answer():
    assert resistance(complex(1 / 4e3, 1e-9)) == pytest.approx(4e3)
    assert capacitance(complex(1e-9, 2 * math.pi * 1e6 * 50e-15), 1e6) == pytest.approx(50e-15)
    with pytest.raises(ModelError):
        resistance(complex(-1 / 4e3, 0))
    with pytest.raises(ModelError):
        capacitance(complex(0, -1e-7), 1e6)


# Netlist reading

def test_instance_parameters_across_continuation():
    text = "* title\nxs1 a b c stage\n+ ri=16k ra=8k $ comment\nxs2 a b c stage ri=4k\n"
    assert instance_parameters(text, "xs1") == {"ri": "16k", "ra": "8k"}
    assert spice_number("16k") == 16e3
    assert spice_number("3.48p") == pytest.approx(3.48e-12)
    assert spice_number("2meg") == 2e6
    with pytest.raises(ModelError):
        instance_parameters(text, "xs3")
    with pytest.raises(ModelError):
        spice_number("k16")
