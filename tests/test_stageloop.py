import numpy as np
import pytest

from orceq import stageloop as loop

EQUALIZER = """* three stages
.subckt equalizer inp inn outp outn
xs1 inp inn m1p m1n vcm k0 stage_q
+ ri=16k ra=8k rb=8k rt=11.43k cn=3.46p cf=50f
xs2 m1p m1n m2p m2n vcm k0 stage
+ ri=4k ra=2.8k rb=1.2k rt=1.68k cn=1.026p cf=50f
xs3 m2p m2n outp outn vcm k0 stage ri=4k ra=2.8k rb=1.2k rt=2.333k cn=0.550p cf=50f
cw1 m1p vss 15f
.ends equalizer
"""


def two_pole(freq, gain=1000, first=1e5, second=1e8):
    s = 1j * freq
    return gain / ((1 + s / first) * (1 + s / second))


def test_stage_networks_read_cells_and_values_in_stage_order():
    print("reading three stage lines with a continuation")
    stages = loop.stage_networks(EQUALIZER)
    assert [stage["cell"] for stage in stages] == ["stage_q", "stage", "stage"]
    assert [stage["cn"] for stage in stages] == ["3.46p", "1.026p", "0.550p"]
    assert stages[2]["rt"] == "2.333k"


@pytest.mark.parametrize("text", [EQUALIZER.replace("xs3", "xq3"), EQUALIZER.replace(" cf=50f\nxs2", "\nxs2"), ""])
def test_stage_networks_refuse_a_missing_stage_or_value(text):
    print("refusing a netlist without three complete stages")
    with pytest.raises(loop.LoopError):
        loop.stage_networks(text)


def test_noise_gain_formula_and_k_step():
    print("checking NG = 3k - 1 at delta 0.5 and the stage-3 k step")
    assert loop.noise_gain(3, 0.5) == pytest.approx(8)
    assert loop.noise_gain(1, 0.3) == pytest.approx(2)
    stage3 = loop.stage_networks(EQUALIZER)[2]
    assert loop.k_step(stage3) == pytest.approx(840 / 2333, rel=1e-6)
    assert loop.delta(stage3) == pytest.approx(0.3)
    with pytest.raises(loop.LoopError):
        loop.noise_gain(2, 1.0)


def test_phase_margin_of_a_two_pole_loop():
    print("two-pole loop: 1000 at DC, poles at 0.1 and 100 MHz")
    freq = np.logspace(3, 10, 1401)
    margin, crossing = loop.phase_margin(freq, two_pole(freq))
    fc = 1e8 * np.sqrt((np.sqrt(5) - 1) / 2)
    assert crossing == pytest.approx(fc, rel=0.02)
    assert margin == pytest.approx(180 - np.degrees(np.arctan(fc / 1e5) + np.arctan(fc / 1e8)), abs=0.2)


def test_phase_margin_takes_the_worse_of_two_crossings():
    print("a loop that crosses unity three times gives the lowest margin")
    freq = np.logspace(3, 10, 1401)
    good = two_pole(freq, second=1e9)
    bump = 1 + 30 * (1j * freq / 3e8) / (1 + 1j * freq / 3e8) ** 3
    worse, _ = loop.phase_margin(freq, good * bump)
    alone, _ = loop.phase_margin(freq, good)
    assert worse < alone - 5
    assert loop.phase_margin(freq, good * bump)[0] == worse


def test_phase_margin_refuses_positive_feedback():
    print("an inverted loop gain is refused")
    freq = np.logspace(3, 10, 1401)
    assert loop.phase_margin(freq, two_pole(freq))[0] > 45
    with pytest.raises(loop.LoopError):
        loop.phase_margin(freq, -two_pole(freq))


@pytest.mark.parametrize("freq, gain", [
    (np.logspace(3, 6, 10), np.full(10, 0.5 + 0j)),
    (np.logspace(3, 6, 10), np.full(9, 2 + 0j)),
    (np.logspace(6, 3, 10), np.linspace(10, 0.1, 10) + 0j),
    (np.logspace(3, 6, 10), np.r_[np.nan, np.linspace(10, 0.1, 9)] + 0j),
])
def test_phase_margin_refuses_bad_input(freq, gain):
    print("refusing a loop with no crossing, unequal lengths, falling frequency or nan")
    with pytest.raises(loop.LoopError):
        loop.phase_margin(freq, gain)


def test_figure_lines_keep_every_value_in_order():
    print("reading repeated figures")
    text = "stage 1\npm_deg = 70.5\npole_ratio = 1.2\npm_deg = 65\nnoise\n"
    assert loop.figure_lines(text) == [("pm_deg", 70.5), ("pole_ratio", 1.2), ("pm_deg", 65.0)]
    with pytest.raises(loop.LoopError):
        loop.figure_lines("nothing here\n")
