import subprocess

import numpy as np
import pytest

from conftest import ROOT
from orceq import cable

BAND = np.logspace(6, np.log10(125e6), 400)
COMMITTED = ROOT / "benches" / "cable.spice"


def divider_netlist(series, shunt=None):
    lines = [".subckt cable ap an bp bn", f"R1 ap bp {series}", f"R2 an bn {series}"]
    if shunt:
        lines.append(f"R3 bp bn {shunt}")
    return "\n".join(lines + [".ends"])


def test_target_known_values():
    assert cable.target_db(1e6) == pytest.approx(2.04)
    assert cable.target_db(100e6) == pytest.approx(19.67 + 2.3 + 0.005)


def test_nodal_solver_series_resistors():
    # 50 Ohm in each line adds 100 Ohm to a 200 Ohm loop
    loss = cable.netlist_loss_db(divider_netlist(50), [1e6, 1e8])
    assert loss == pytest.approx(20 * np.log10(300 / 200), abs=1e-6)


def test_nodal_solver_shunt_resistor():
    # 100 Ohm across the termination halves it to 50 Ohm
    loss = cable.netlist_loss_db(divider_netlist(1e-3, shunt=100), [1e6])
    assert loss == pytest.approx(20 * np.log10(0.5 / (1 / 3)), abs=1e-3)


@pytest.mark.parametrize("line", ["R1 ap bp 1k", "R1 ap bp", "Q1 ap bp bn", "R1 ap bp -5"])
def test_nodal_solver_refuses_unreadable_lines(line):
    with pytest.raises(ValueError):
        cable.netlist_loss_db(f".subckt cable ap an bp bn\n{line}\nR2 an bn 1\n.ends", [1e6])


def test_nodal_solver_refuses_missing_port():
    with pytest.raises(ValueError):
        cable.netlist_loss_db(".subckt cable ap an bp bn\nR1 ap bp 1\n.ends", [1e6])


def test_committed_netlist_is_what_the_fit_writes():
    # Compare values, since the last printed digit moves with the scipy build
    print("refitting the cable")
    committed = COMMITTED.read_text().split()
    refitted = cable.netlist(cable.fit()).split()
    assert len(committed) == len(refitted)
    for old, new in zip(committed, refitted):
        try:
            assert float(old) == pytest.approx(float(new), rel=1e-4)
        except ValueError:
            assert old == new


def test_committed_netlist_meets_the_loss_within_limit():
    error = cable.netlist_loss_db(COMMITTED.read_text(), BAND) - cable.target_db(BAND)
    print(f"worst netlist error {np.max(np.abs(error)):.4f} dB")
    assert np.max(np.abs(error)) <= cable.LIMIT_DB


def test_model_agrees_with_its_netlist():
    params = cable.fit()
    assert cable.netlist_loss_db(cable.netlist(params), BAND) == pytest.approx(cable.ladder_loss_db(params, BAND), abs=1e-3)


def test_input_impedance_near_100_ohm():
    impedance = cable.input_impedance(cable.fit(), BAND)
    print(f"input impedance {np.abs(impedance).min():.2f} to {np.abs(impedance).max():.2f} Ohm")
    assert np.all(np.abs(np.abs(impedance) - 100) < 5)
    assert np.all(np.abs(np.degrees(np.angle(impedance))) < 10)


def test_input_impedance_by_recursion():
    # Fold the ladder back from the termination: z/2, then shunt and z per section, z/2 last.
    params = cable.fit()
    series = cable.series_impedance(params, BAND)
    impedance = 100 + series / 2
    for section in range(cable.SECTIONS):
        impedance = 1 / (series / 100**2 + 1 / impedance)
        impedance = impedance + (series / 2 if section == cable.SECTIONS - 1 else series)
    assert cable.input_impedance(params, BAND) == pytest.approx(impedance, rel=1e-9)


def test_input_impedance_of_lossless_limit():
    params = np.array([1e-9] + [1e-9, 1e-15] * cable.RUNGS)
    assert cable.input_impedance(params, [1e6]) == pytest.approx([100], rel=1e-6)


def test_cli_fails_when_the_fit_misses(tmp_path, monkeypatch):
    monkeypatch.setattr(cable, "LIMIT_DB", 0.001)
    assert cable.main(["--out", str(tmp_path / "cable.spice")]) == 1


def test_committed_netlist_in_ngspice(tmp_path):
    deck = tmp_path / "cable_ac.sp"
    deck.write_text(f"""Cable loss in ngspice
.option num_threads=1
.include {COMMITTED}
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac -0.5
Rsp sp ap 50
Rsn sn an 50
Xcable ap an bp bn cable
Rtp bp 0 50
Rtn bn 0 50
.control
set wr_singlescale
set wr_vecnames
ac dec 100 1e6 125e6
let loss_db = -db((v(bp) - v(bn)) / 0.5)
wrdata {tmp_path / 'loss.dat'} loss_db
.endc
.end
""")
    print("running ngspice .ac on the committed cable")
    subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, check=True)
    data = np.loadtxt(tmp_path / "loss.dat", skiprows=1)
    error = data[:, 1] - cable.target_db(data[:, 0])
    print(f"worst ngspice error {np.max(np.abs(error)):.4f} dB over {len(data)} points")
    assert len(data) > 100
    assert np.max(np.abs(error)) <= cable.LIMIT_DB
