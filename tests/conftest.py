import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def run_module():
    """Run python3 -m orceq.NAME from the project root and return the finished process."""
    def run(name, *args):
        command = [sys.executable, "-m", f"orceq.{name}", *map(str, args)]
        print("running", " ".join(command[1:]))
        return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    return run


def figures(stdout):
    """Parse name = value lines."""
    found = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name.strip()] = float(value)
    return found
