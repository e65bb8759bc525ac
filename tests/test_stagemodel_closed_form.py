import math
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT
from orceq.stagemodel import ModelError, pole_zero

# near-ideal amplifier, no parasitics, Ri = Ra + Rb
RI, RA, RB = 4e3, 3e3, 1e3
RT = 2e3
CFIX, CSTEP = 0.72e-12, 0.75e-12 / 31
CARD = (f".model stage orceq_stage ri={RI} ra={RA} rb={RB} rt={RT} cfix={CFIX} cstep={CSTEP} "
        "cf=0 cs=0 ct=0 cpt=0 ctop=0 cjr=0 rleak=0 tsw=1e-15 "
        "a0=1e6 gbw=1e18 fp2=0 cin=0 rout=10")
INSTANCES = {"a": (16, 2), "b": (0, 7), "c": (31, 5), "d": (9, 0)}
FREQS = {"dc": 10, "below": 30e6, "above": 100e6, "high": 1e12}
TOLERANCE = 1e-3


def closed_form(code, k):
    """DC gain, boost, pole and zero in Hz of the T-network stage with k units of RT in series with C.

    n units give RT/n in series with n*C, so Y = s*n*C/(1 + s*RT*C), and with Ri = Ra + Rb
    H = -(1 + (Ra||Rb)*Y) = -(1 + s*C*(RT + n*(Ra||Rb)))/(1 + s*RT*C).
    """
    c = CFIX + CSTEP * code
    parallel = RA * RB / (RA + RB)
    pole = 1 / (2 * math.pi * RT * c)
    boost = 1 + k * parallel / RT
    return {"dc": -1.0, "boost": boost, "pole": pole, "zero": pole / boost}


def deck(model):
    lines = ["Orceq stage model against closed form", ".option num_threads=1", CARD,
             "vcm vcm 0 0.6", "vp inp vcm dc 0 ac 0.5", "vn inn vcm dc 0 ac -0.5"]
    for name, (code, k) in INSTANCES.items():
        lines.append(f"n{name} inp inn {name}p {name}n vcm stage code={code} k={k}")
    lines += [".control", f"pre_osdi {model}", "set num_threads=1"]
    for tag, freq in FREQS.items():
        lines.append(f"ac lin 1 {freq} {freq}")
        for name in INSTANCES:
            lines.append(f"let g = (v({name}p) - v({name}n)) / (v(inp) - v(inn))")
            lines.append("let re = real(g)")
            lines.append("let im = imag(g)")
            lines.append(f'echo "{name}_{tag} = $&re $&im"')
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(source, folder):
    """Compile a copy of the model, run the deck, and return each instance's complex gain at each frequency."""
    for tool in ("openvaf", "ngspice"):
        assert shutil.which(tool), f"{tool} is not on the path"
    folder.mkdir(parents=True, exist_ok=True)
    print("compiling", source)
    subprocess.run(["openvaf", str(source), "-o", str(folder / "stage.osdi")], check=True, capture_output=True)
    (folder / "stage.sp").write_text(deck("./stage.osdi"))
    print("running ngspice in", folder)
    done = subprocess.run(["ngspice", "-b", "stage.sp"], cwd=folder, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    gains = {}
    for name, real, imag in re.findall(r"(?m)^(\w+) = (\S+) (\S+)\s*$", done.stdout):
        gains[name] = complex(float(real), float(imag))
    expected = {f"{name}_{tag}" for name in INSTANCES for tag in FREQS}
    assert set(gains) == expected, f"missing gains: {sorted(expected - set(gains))}\n{done.stdout}"
    return gains


def misses(gains):
    """Every check of every instance that is off its closed form by more than the tolerance."""
    found = []
    for name, (code, k) in INSTANCES.items():
        want = closed_form(code, k)
        got = {"dc": gains[f"{name}_dc"].real, "boost": abs(gains[f"{name}_high"])}
        if k:
            for tag in ("below", "above"):
                got[f"pole_{tag}"], got[f"zero_{tag}"] = pole_zero(FREQS[tag], gains[f"{name}_{tag}"])
        else:
            # no enabled unit leaves a flat stage
            got.update({f"flat_{tag}": gains[f"{name}_{tag}"].real for tag in ("below", "above")})
        for check, value in got.items():
            target = want.get(check.split("_")[0], -1.0)
            print(f"{name} code {code} k {k} {check}: {value:.6g} against {target:.6g}")
            if not abs(value / target - 1) <= TOLERANCE:
                found.append(f"{name} {check}")
    return found


def test_model_matches_closed_form(tmp_path):
    assert misses(simulate(ROOT / "model" / "orceq_stage.va", tmp_path)) == []


def test_closed_form_catches_doubled_capacitance(tmp_path):
    copy = tmp_path / "model" / "orceq_stage.va"
    copy.parent.mkdir()
    shutil.copy(ROOT / "model" / "orceq_stage.va", copy)
    subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(CASES / "model_c_doubled.patch")], check=True)
    found = misses(simulate(copy, tmp_path / "run"))
    print("reported", found)
    assert {"a pole_below", "b pole_below", "c pole_below"} <= set(found)
    assert not any("dc" in miss or "boost" in miss for miss in found)


def test_pole_zero_known_answer_and_garbage():
    pole, zero = 50e6, 20e6
    for freq in (5e6, 50e6, 400e6):
        gain = -(1 + 1j * freq / zero) / (1 + 1j * freq / pole)
        assert pole_zero(freq, gain) == pytest.approx((pole, zero), rel=1e-9)
    with pytest.raises(ModelError):
        pole_zero(50e6, (1 + 1j * 50e6 / zero) / (1 + 1j * 50e6 / pole))
    with pytest.raises(ModelError):
        pole_zero(50e6, -1 + 0j)
