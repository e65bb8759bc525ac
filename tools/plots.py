#!/usr/bin/env python3
"""Datasheet plots from sign-off runs."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from orceq.datafile import read_ratio, read_waveform  # noqa: E402
from orceq.pam5 import PERIOD  # noqa: E402


def response_plot(folder, output):
    """Cable times equalizer and each stage at its top code."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    freq, flat = read_ratio(folder / "flat.dat")
    gain = 20 * np.log10(np.abs(flat))
    band = (freq >= 1e6) & (freq <= 62.5e6)
    axes.semilogx(freq / 1e6, gain - gain[band].mean(), label="cable and equalizer")
    for stage in (1, 2, 3):
        freq, transfer = read_ratio(folder / f"stage{stage}.dat")
        axes.semilogx(freq / 1e6, 20 * np.log10(np.abs(transfer)), "--", label=f"stage {stage}, top code")
    axes.axvspan(1, 62.5, alpha=0.1)
    axes.set_xlim(0.1, 2000)
    axes.set_ylim(-15, 20)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=110)


def eye_plot(folder, start, skip, count, latency, output):
    """Output folded at the symbol rate over the measured symbols."""
    time, value = read_waveform(folder / "eye.dat")
    value = -value
    first = start + (skip + latency) * PERIOD
    figure, axes = plt.subplots(figsize=(6, 3.6))
    grid = np.linspace(0, 2 * PERIOD, 100)
    for index in range(count - 1):
        window = first + index * PERIOD + grid
        axes.plot(grid * 1e9, np.interp(window, time, value) * 1e3, color="tab:blue", alpha=0.15, linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output, inverted (mV)")
    axes.set_title(f"{count} PAM5 symbols after 100 m of CAT5", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plots.py", description="Draw the datasheet plots from sign-off run folders.")
    parser.add_argument("--response", type=Path, required=True, help="run folder of the response bench")
    parser.add_argument("--eye", type=Path, required=True, help="run folder of the eye bench")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    args.out.mkdir(parents=True, exist_ok=True)
    print("drawing the response plot")
    response_plot(args.response, args.out / "response.png")
    print("drawing the eye plot")
    eye_plot(args.eye, 300e-9, 60, 200, 0, args.out / "eye.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
