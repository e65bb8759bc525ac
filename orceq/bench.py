"""Helpers for command benches that run their own ngspice decks."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
ERROR = re.compile(r"(?im)^(error|.*\bfatal\b|.*timestep too small|.*singular matrix|.*no such vector|.*cannot be reused)")
FIGURE = re.compile(r"(?m)^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")
K_TIE = re.compile(r"(?im)^r\w*\s+(khi|klo)\s+k([123])_([012])\b")


class BenchError(RuntimeError):
    pass


def folder():
    """The run folder that signoff gives, or the current one."""
    return Path(os.environ.get("SIGNOFF_DIR", "."))


def includes():
    """Lines that load the corner's models, the cells under test and the kit's standard cells."""
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        raise BenchError(f"{missing} is not set: run this bench through signoff") from None
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    if not cells.exists():
        raise BenchError(f"{cells} is missing")
    return f'.include "{header}"\n.include "{netlist}"\n.include "{cells}"\n'


def vdd():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise BenchError("SIGNOFF_VDD is not set to a number") from None


def run(deck, name, minutes=30, place=None):
    """Write the deck, run ngspice on it in the run folder (or place), and return its output; raise on any error."""
    place = folder() if place is None else Path(place)
    path = place / f"{name}.sp"
    path.write_text(deck)
    print(f"running ngspice on {path.name}", flush=True)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=place, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{path.name}: ngspice ran past {minutes} minutes") from None
    text = done.stdout + done.stderr
    (place / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise BenchError(f"{path.name}: ngspice exited with {done.returncode}")
    if found := ERROR.search(text):
        raise BenchError(f"{path.name}: {found[0].strip()}")
    return text


def link_model(place):
    """Link the compiled stage model into a run folder, for the decks' pre_osdi ./orceq_stage.osdi."""
    model = ROOT / "build" / "orceq_stage.osdi"
    if not model.exists():
        raise BenchError(f"{model} is missing: run make model")
    link = Path(place) / "orceq_stage.osdi"
    link.unlink(missing_ok=True)
    link.symlink_to(model)


def tied_k_codes(text):
    """The k code of each stage from a netlist that ties k1_0..k3_2 to khi or klo."""
    bits = {}
    for level, stage, bit in K_TIE.findall(text):
        key = (int(stage), int(bit))
        if key in bits:
            raise BenchError(f"k{stage}_{bit} is tied twice")
        bits[key] = level.lower() == "khi"
    missing = [f"k{stage}_{bit}" for stage in (1, 2, 3) for bit in range(3) if (stage, bit) not in bits]
    if missing:
        raise BenchError(f"no tie for {', '.join(missing)}")
    return tuple(sum(bits[(stage, bit)] << bit for bit in range(3)) for stage in (1, 2, 3))


def codes_100m():
    """The k codes of 100 m of CAT5, as benches/codes_100m.spice ties them for the deck benches."""
    return tied_k_codes((ROOT / "benches" / "codes_100m.spice").read_text())


def figures(text):
    """Every name = number line, the last value of each name."""
    found = {name: float(value) for name, value in FIGURE.findall(text)}
    if not found:
        raise BenchError("the deck printed no figure")
    return found


def tie_lines(prefix, nets, value):
    """Kit tie cells that hold each net of nets at the matching bit of value, LSB first."""
    lines = []
    for bit, net in enumerate(nets):
        cell = "sg13g2_tiehi" if value >> bit & 1 else "sg13g2_tielo"
        lines.append(f"x{prefix}{bit} {net} vdd vss {cell}")
    return "\n".join(lines)


def circuit(name):
    """A circuit file's text for a deck in the run folder, with the compiled logic linked beside it.

    ngspice lowers the case of a path in sim_args, so the logic is linked under a lower-case name.
    """
    text = (ROOT / "circuit" / f"{name}.spice").read_text()
    if "$ROOT/build/cal_sar.vvp" in text:
        logic = ROOT / "build" / "cal_sar.vvp"
        if not logic.exists():
            raise BenchError(f"{logic} is missing: run make logic")
        link = folder() / "cal_sar.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(logic)
        text = text.replace("$ROOT/build/cal_sar.vvp", "./cal_sar.vvp")
    return text


def read_code(text):
    """The calibrated code and cal_done that a calibration deck printed."""
    found = figures(text)
    if found.get("cal_done") != 1:
        raise BenchError(f"calibration did not finish (cal_done = {found.get('cal_done')})")
    code = found.get("code")
    if code is None or code != int(code) or not 0 <= code <= 31:
        raise BenchError(f"no calibrated code read: {code}")
    return int(code)


def stage_parameters():
    """Each stage's parameters as circuit/equalizer.spice sets them, in stage order."""
    text = (ROOT / "circuit" / "equalizer.spice").read_text().replace("\n+", " ")
    stages = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower().startswith("xs") and {"stage", "stage_q"} & set(words):
            stages.append(dict(word.split("=", 1) for word in words if "=" in word))
    if len(stages) != 3 or any(not {"rt", "cn"} <= set(stage) for stage in stages):
        raise BenchError(f"circuit/equalizer.spice: expected three stage lines with rt and cn, found {stages}")
    return stages


def stage_cells():
    """The stage cell that each equalizer stage instantiates, in stage order."""
    text = (ROOT / "circuit" / "equalizer.spice").read_text().replace("\n+", " ")
    cells = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() in ("xs1", "xs2", "xs3"):
            cells[words[0].lower()] = [word for word in words if "=" not in word][-1]
    if sorted(cells) != ["xs1", "xs2", "xs3"] or not set(cells.values()) <= {"stage", "stage_q"}:
        raise BenchError(f"circuit/equalizer.spice: the stage lines name {cells}")
    return [cells[f"xs{stage}"] for stage in (1, 2, 3)]


def calibrate():
    """Run the power-on calibration of the reference and calibrator, and return the code it settles on."""
    deck = "Orceq power-on calibration\n.option num_threads=1\n" + includes() + f".param vdd={vdd()}\n"
    deck += "\n".join(circuit(name) for name in ("calibrator", "replica"))
    deck += (ROOT / "benches" / "calibration.spice").read_text()
    return read_code(run(deck, "calibration"))
