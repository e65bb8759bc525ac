import subprocess
from collections import Counter
from itertools import islice

import numpy as np
import pytest

from conftest import ROOT, figures
from orceq import pam5


def test_lfsr_has_full_period():
    bits = list(islice(pam5.lfsr_bits(), 2 * 32767))
    assert bits[:32767] == bits[32767:]
    assert sum(bits[:32767]) == 16384
    assert bits[:100] != bits[1:101]


def test_symbols_are_seeded_and_cover_five_levels():
    assert pam5.symbols(200) == pam5.symbols(200)
    assert pam5.symbols(50, seed=1) != pam5.symbols(50)
    counts = Counter(pam5.symbols(5000))
    assert sorted(counts) == [-2, -1, 0, 1, 2]
    assert all(800 < count < 1200 for count in counts.values())


def test_pwl_levels_and_edges():
    levels = [2, -2, 0, 1]
    points = pam5.pwl_points(levels, 20e-9, 1)
    times, values = np.array(points).T
    assert points[0] == (0.0, 0.0)

    # Each symbol ramps over 1 ns from its edge, and level 2 is +0.25 V on one side.
    assert times[1:] == pytest.approx([20e-9, 21e-9, 28e-9, 29e-9, 36e-9, 37e-9, 44e-9, 45e-9])
    assert values[1:] == pytest.approx([0, 0.25, 0.25, -0.25, -0.25, 0, 0, 0.125])
    negative = np.array(pam5.pwl_points(levels, 20e-9, -1))[:, 1]
    assert negative == pytest.approx(-values)


def test_pwl_refuses_negative_start():
    with pytest.raises(ValueError):
        pam5.pwl_points([0], -1e-9, 1)


def test_cli_writes_source_and_symbols(tmp_path, run_module):
    result = run_module("pam5", "--symbols", 40, "--start", 10e-9, "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["symbols"] == 40
    assert [int(line) for line in (tmp_path / "pam5_symbols.txt").read_text().split()] == pam5.symbols(40)
    assert ".subckt pam5_source p n c" in (tmp_path / "pam5_source.spice").read_text()


def test_cli_seed_gives_another_sequence(tmp_path, run_module):
    result = run_module("pam5", "--symbols", 40, "--start", 0, "--seed", "0x1D2B", "--out", tmp_path)
    assert result.returncode == 0, result.stderr
    written = [int(line) for line in (tmp_path / "pam5_symbols.txt").read_text().split()]
    assert written == pam5.symbols(40, seed=0x1D2B)
    assert written != pam5.symbols(40)


@pytest.mark.parametrize("seed", ["0", "0x8000", "seed"])
def test_cli_refuses_a_bad_seed(tmp_path, run_module, seed):
    result = run_module("pam5", "--symbols", 40, "--start", 0, "--seed", seed, "--out", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "pam5_symbols.txt").exists()


def test_cli_fails_without_five_levels(tmp_path, run_module):
    result = run_module("pam5", "--symbols", 3, "--start", 0, "--out", tmp_path)
    assert result.returncode != 0
    assert not (tmp_path / "pam5_symbols.txt").exists()


@pytest.mark.parametrize("text", ["", "1\n3\n", "1\nx\n", "0.5\n"])
def test_read_symbols_refuses_garbled(tmp_path, text):
    path = tmp_path / "symbols.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        pam5.read_symbols(path)


def test_source_in_ngspice_gives_an_open_eye(tmp_path, run_module):
    # Run the PWL through a 100 Ohm source into 100 Ohm and measure the eye at the load.
    assert run_module("pam5", "--symbols", 60, "--start", 20e-9, "--out", tmp_path).returncode == 0
    deck = tmp_path / "source.sp"
    deck.write_text(f"""PAM5 source into its termination
.option num_threads=1
.include {tmp_path / 'pam5_source.spice'}
Xsource sp sn 0 pam5_source
Rsp sp ap 50
Rsn sn an 50
Rtp ap 0 50
Rtn an 0 50
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 520n 0 0.1n
wrdata {tmp_path / 'load.dat'} v(ap) v(an)
.endc
.end
""")
    print("running ngspice on the PAM5 source")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    result = run_module("eye", tmp_path / "load.dat", tmp_path / "pam5_symbols.txt", "--start", 20e-9,
                        "--polarity", 1, "--skip", 2, "--count", 50, "--latency", 0, 1)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert found["eye_pct"] == pytest.approx(100, abs=0.01)
    assert found["eye_spacing_v"] == pytest.approx(0.125, rel=1e-3)
    assert found["eye_latency"] == 0
    assert 1 <= found["eye_phase_ns"] <= 8
