import math

import numpy as np
import pytest

from orceq.stagemodel import (ModelError, branch_impedance, capacitance, instance_parameters, resistance,
                              spice_number, two_pole, unit_branch)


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


# Shunt branch

def test_unit_branch_known_answer():
    freq = np.logspace(np.log10(2e6), np.log10(1.5e8), 20)
    # three units of 6 kOhm, 1 pF, 40 fF substrate each, 30 fF on the T node
    impedance = branch_impedance(freq, 2e3, 3e-12, 120e-15, 30e-15)
    rt, c, cpt, ct = unit_branch(freq, impedance, 3)
    print("fitted", rt, c, cpt, ct)
    assert rt == pytest.approx(6e3, rel=0.01)
    assert c == pytest.approx(1e-12, rel=0.01)
    assert cpt == pytest.approx(40e-15, rel=0.05)
    assert ct == pytest.approx(30e-15, rel=0.05)


def test_unit_branch_rejects_code_zero_and_short_data():
    freq = np.array([1e6, 1e7, 1e8, 2e8])
    impedance = branch_impedance(freq, 1e3, 1e-12, 1e-14, 1e-15)
    with pytest.raises(ModelError):
        unit_branch(freq, impedance, 0)
    with pytest.raises(ModelError):
        unit_branch(freq[:2], impedance[:2], 1)
    with pytest.raises(ModelError):
        unit_branch(freq, np.conj(impedance), 1)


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
