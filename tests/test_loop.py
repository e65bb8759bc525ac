"""Loop bench result parsing."""

import pytest

from orceq.loop import CAPACITOR_CODES, K_CODES, LoopError, margin, margins


def results(first=-120.0, last=-120.0, worst=None, drop=None):
    lines = []
    for stage in (2, 3):
        for k in K_CODES:
            for c in CAPACITOR_CODES:
                if (stage, k, c) == drop:
                    continue
                a, b = (worst if (stage, k, c) == (3, 5, 16) and worst else (first, last))
                lines.append(f"RESULT {stage} {k} {c} {a} {b} 3.2e8 45.1")
    return "\n".join(lines) + "\n"


def figure(lines, name):
    return [float(line.split("=")[1]) for line in lines if line.split("=")[0].strip() == name]


def test_margin_known_answers():
    print("margin from the crossing phase")
    assert margin(-120.0) == pytest.approx(60.0)
    assert margin(-150.0) == pytest.approx(30.0)
    assert margin(200.0) == pytest.approx(20.0)
    assert margin(-240.0) == pytest.approx(60.0)


def test_every_case_printed():
    lines = margins(results())
    assert len(figure(lines, "pm_deg")) == 2 * 8 * 3
    assert figure(lines, "stage2_k0_c16_unity_mhz") == [pytest.approx(320.0)]


@pytest.mark.parametrize("pair", [(-150.0, -120.0), (-120.0, -150.0)])
def test_worse_crossing_and_case_taken(pair):
    print("worse of two crossings, in both orders")
    lines = margins(results(worst=pair))
    assert figure(lines, "stage3_k5_c16_pm_deg") == [pytest.approx(30.0)]
    assert figure(lines, "stage3_worst_pm_deg") == [pytest.approx(30.0)]
    assert figure(lines, "stage2_worst_pm_deg") == [pytest.approx(60.0)]


def test_failed_measure_fails():
    with pytest.raises(LoopError, match="no unity-gain"):
        margins(results(worst=(-999, -120.0)))


def test_missing_case_fails():
    with pytest.raises(LoopError, match="no result"):
        margins(results(drop=(2, 7, 31)))


def test_garbled_line_fails():
    with pytest.raises(LoopError, match="unreadable"):
        margins(results() + "RESULT 2 x 0 1 2 3 4\n")


def test_no_output_fails():
    with pytest.raises(LoopError):
        margins("")
