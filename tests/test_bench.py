import re

import pytest

from orceq import bench


def test_tie_lines_follow_the_bits_lsb_first():
    lines = bench.tie_lines("t", ["c_0", "c_1", "c_2"], 0b101).splitlines()
    assert lines == ["xt0 c_0 vdd vss sg13g2_tiehi", "xt1 c_1 vdd vss sg13g2_tielo", "xt2 c_2 vdd vss sg13g2_tiehi"]


def test_read_code_takes_the_printed_code():
    assert bench.read_code("cal_done = 1\ncode = 21\n") == 21


@pytest.mark.parametrize("text", ["cal_done = 0\ncode = 21\n", "cal_done = 1\n", "cal_done = 1\ncode = 32\n",
                                  "cal_done = 1\ncode = 3.5\n", "garbled\n"])
def test_read_code_refuses_unfinished_or_garbled_calibration(text):
    with pytest.raises(bench.BenchError):
        bench.read_code(text)


def test_stage_parameters_from_the_equalizer():
    stages = bench.stage_parameters()
    assert [stage["rt"] for stage in stages] == ["11.43k", "1.68k", "2.333k"]
    assert all("cn" in stage and "cf" in stage for stage in stages)


def test_stage_cells_from_the_equalizer():
    assert bench.stage_cells() == ["stage_q", "stage", "stage"]


def test_stage_cells_refuse_an_unknown_cell(tmp_path, monkeypatch):
    (tmp_path / "circuit").mkdir()
    text = (bench.ROOT / "circuit" / "equalizer.spice").read_text().replace("vdd vss stage_q", "vdd vss stage_x")
    (tmp_path / "circuit" / "equalizer.spice").write_text(text)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(bench.BenchError):
        bench.stage_cells()


def test_run_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(bench.BenchError):
        bench.includes()


TIES = """* codes
rk10 klo k1_0 1k
rk11 khi k1_1 1k
rk12 klo k1_2 1k
rk20 khi k2_0 1k
rk21 khi k2_1 1k
rk22 khi k2_2 1k
rk30 khi k3_0 1k
rk31 klo k3_1 1k
rk32 khi k3_2 1k
"""


def test_tied_k_codes_read_lsb_first():
    assert bench.tied_k_codes(TIES) == (2, 7, 5)


def test_tied_k_codes_of_swapped_ties():
    swapped = TIES.replace("klo", "kxx").replace("khi", "klo").replace("kxx", "khi")
    assert bench.tied_k_codes(swapped) == (5, 0, 2)


@pytest.mark.parametrize("text", [TIES.replace("rk21 khi k2_1 1k\n", ""), TIES + "rk99 khi k3_2 1k\n", ""])
def test_tied_k_codes_refuse_missing_or_double_ties(text):
    with pytest.raises(bench.BenchError):
        bench.tied_k_codes(text)


def test_codes_100m_are_those_the_file_names():
    text = (bench.ROOT / "benches" / "codes_100m.spice").read_text()
    named = re.search(r"k1 = (\d), k2 = (\d), k3 = (\d)", text)
    assert named, "benches/codes_100m.spice names no k codes in its comment"
    print("100 m codes", bench.codes_100m())
    assert bench.codes_100m() == tuple(int(code) for code in named.groups())
