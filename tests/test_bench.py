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
