import numpy as np
import pytest

from orceq.datafile import DataError, read_ratio, read_waveform, read_wrdata, write_wrdata


def write(path, text):
    path.write_text(text)
    return path


def test_reads_waveform_and_difference(tmp_path):
    path = write(tmp_path / "w.dat", " time v(p) v(n)\n 0 0.7 0.5\n 1e-9 0.4 0.8\n")
    time, value = read_waveform(path)
    assert time.tolist() == [0, 1e-9]
    assert value == pytest.approx([0.2, -0.4])


def test_reads_ratio_of_two_complex_vectors(tmp_path):
    path = write(tmp_path / "a.dat", "frequency v(t) v(t) i(v1) i(v1)\n1e6 2 0 0 1\n2e6 0 1 1 0\n")
    freq, ratio = read_ratio(path)
    assert ratio == pytest.approx([0.5j, -1j])


def test_round_trip(tmp_path):
    write_wrdata(tmp_path / "r.dat", ["time", "v(out)"], [[0, 1, 2], [3, 4, 5]])
    names, columns = read_wrdata(tmp_path / "r.dat")
    assert names == ["time", "v(out)"]
    assert columns[1].tolist() == [3, 4, 5]


@pytest.mark.parametrize("text", [
    "",
    "0 1\n1 2\n",
    "time v\n0 1\n1\n",
    "time v\n0 1\n1 x\n",
    "time v\n0 1\n",
    "time v\n0 1\n0 2\n",
    "time v\n0 1\n1 nan\n",
])
def test_garbled_fails(tmp_path, text):
    with pytest.raises(DataError):
        read_wrdata(write(tmp_path / "g.dat", text))


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        read_wrdata(tmp_path / "none.dat")


def test_wrong_column_count_fails(tmp_path):
    path = write(tmp_path / "c.dat", "time a b c\n0 1 2 3\n1 1 2 3\n")
    with pytest.raises(DataError):
        read_waveform(path)
    with pytest.raises(DataError):
        read_ratio(path)


def test_committed_garbled_case_fails():
    from conftest import CASES
    with pytest.raises(DataError):
        read_wrdata(CASES / "garbled_tran.dat")


def test_equal_times_keep_the_last_row():
    from conftest import CASES
    names, columns = read_wrdata(CASES / "equal_times.dat")
    assert columns[0].tolist() == [3.1299999e-05, 3.13e-05, 3.1300001e-05]
    assert columns[1].tolist() == [0.74, 0.745, 0.747]
    time, value = read_waveform(CASES / "equal_times.dat")
    assert value == pytest.approx([0.0, 0.01, 0.014])


def test_time_going_backwards_fails():
    from conftest import CASES
    with pytest.raises(DataError, match="backwards"):
        read_wrdata(CASES / "backwards_time.dat")
