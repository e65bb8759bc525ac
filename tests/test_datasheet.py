import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import datasheet  # noqa: E402

CONFIG = """
[library]
cells = ["amp", "bias"]
schematic = ["circuit/{cell}.spice"]

[[cell]]
name = "amp"
layout = "build/layout/amp.gds"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "ramp"
deck = "benches/ramp.sp"

[[bench]]
name = "trim"
command = "true"
cell = ["bias"]

[[bench]]
name = "model"
command = "true"
cell = ["amp", "bias"]
"""


def write_project(tmp_path, config=CONFIG):
    (tmp_path / "circuit").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "circuit" / "amp.spice").write_text(".subckt amp a b\nr1 a b 1k\n.ends amp\n")
    (tmp_path / "circuit" / "bias.spice").write_text(".subckt bias a\nr1 a 0 1k\n.ends bias\n")
    (tmp_path / "circuit" / "stage.spice").write_text(".subckt stage a b\nxamp a\n+ b amp\n.ends stage\n")
    (tmp_path / "benches" / "loop.sp").write_text("Loop\n.include ../circuit/stage.spice\nxdut in out stage\n.end\n")
    (tmp_path / "benches" / "ramp.sp").write_text("Ramp\n* xamp in out amp\nxref ref bias\n.end\n")
    path = tmp_path / "config.toml"
    path.write_text(config)
    return path


def test_views_follow_cells_and_layout_keys(tmp_path):
    print("views of a small project")
    views = datasheet.bench_views(write_project(tmp_path), tmp_path)
    assert views == {"loop": "extracted amp", "ramp": "schematic", "trim": "schematic",
                     "model": "model against extracted amp"}


def test_views_of_the_project():
    print("views of signoff/orceq.toml")
    views = datasheet.bench_views(ROOT / "signoff" / "orceq.toml")
    assert views["reset_pd"] == "schematic"
    assert views["eye"] == "extracted opamp, cmfb"
    assert views["logic"] == "RTL and gate level"


def test_bench_without_cells_fails(tmp_path):
    print("a command bench with no cell list")
    config = CONFIG + '\n[[bench]]\nname = "sweep"\ncommand = "true"\n'
    with pytest.raises(ValueError, match="sweep"):
        datasheet.bench_views(write_project(tmp_path, config), tmp_path)


def test_cell_outside_library_fails(tmp_path):
    print("a bench listing a cell the library lacks")
    config = CONFIG.replace('cell = ["bias"]', 'cell = ["bias", "latch"]')
    with pytest.raises(ValueError, match="latch"):
        datasheet.bench_views(write_project(tmp_path, config), tmp_path)
