"""Extracted wiring of each p net beside its n twin."""

import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NETLISTS = ROOT / "build" / "signoff" / "orceq_opamp" / "netlists"
UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "a": 1e-18}


def farads(text):
    match = re.fullmatch(r"([-+0-9.eE]+)([fpna]?)", text.lower())
    if not match:
        raise SystemExit(f"capacitance {text!r} is not a number")
    return float(match[1]) * UNITS.get(match[2], 1.0)


def twin(net):
    ends = {"p": "n", "n": "p"}
    return net[:-1] + ends[net[-1]] if net[-1:] in ends else net


def read_capacitors(path):
    """Node-to-node wiring capacitance in fF, both ways round."""
    pairs = defaultdict(float)
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC":
            value = farads(words[3]) * 1e15
            pairs[words[1], words[2]] += value
            pairs[words[2], words[1]] += value
    return pairs


def compare(cell):
    path = NETLISTS / f"{cell}.spice"
    if not path.exists():
        raise SystemExit(f"{path.relative_to(ROOT)} is missing: run signoff run signoff/orceq_opamp.toml first")
    pairs = read_capacitors(path)
    nets = sorted({a for a, _ in pairs})
    print(f"{cell}: wiring capacitance in fF from {path.relative_to(ROOT)}")

    # Compare each p net with its twin, the other end mapped to its own twin
    worst = 0.0
    for p_net in (net for net in nets if net.endswith("p") and twin(net) in nets):
        n_net = twin(p_net)
        others = sorted({b for a, b in pairs if a == p_net} | {twin(b) for a, b in pairs if a == n_net})
        p_total = sum(value for (a, _), value in pairs.items() if a == p_net)
        n_total = sum(value for (a, _), value in pairs.items() if a == n_net)
        print(f"  {p_net:>16} {n_net:<13} {p_total:8.2f} {n_total:8.2f}   total")
        for other in others:
            p_value, n_value = pairs.get((p_net, other), 0.0), pairs.get((n_net, twin(other)), 0.0)
            if max(p_value, n_value) < 0.05:
                continue
            mark = "  <" if abs(p_value - n_value) > max(0.2, 0.1 * max(p_value, n_value)) else ""
            label = "to " + other
            print(f"  {label:>16} {twin(other):<13} {p_value:8.2f} {n_value:8.2f}{mark}")
        worst = max(worst, abs(p_total - n_total))
    print(f"{cell}: largest p/n difference of a total {worst:.2f} fF ('<' marks pairs apart by more than 10%)")


def main():
    for cell in sys.argv[1:] or ["opamp", "cmfb"]:
        compare(cell)


if __name__ == "__main__":
    main()
