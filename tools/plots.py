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

from orceq.datafile import read_ratio, read_waveform, read_wrdata  # noqa: E402
from orceq.pam5 import PERIOD  # noqa: E402


def response_plot(folder, output):
    """Cable, equalizer and both together at the 100 m codes."""
    figure, axes = plt.subplots(figsize=(6, 3.6))
    freq, flat = read_ratio(folder / "flat.dat")
    freq_cable, cable = read_ratio(folder / "cable.dat")
    if len(freq_cable) != len(freq) or np.any(freq_cable != freq):
        raise ValueError("flat.dat and cable.dat hold different frequencies")
    band = (freq >= 1e6) & (freq <= 62.5e6)
    total = 20 * np.log10(np.abs(flat))
    offset = total[band].mean()
    loss = 20 * np.log10(np.abs(cable))
    axes.semilogx(freq / 1e6, loss - loss[0], label="cable, 100 m")
    axes.semilogx(freq / 1e6, total - loss - (offset - loss[0]), label="equalizer, codes 2, 7, 2")
    axes.semilogx(freq / 1e6, total - offset, linewidth=2, label="cable and equalizer")
    axes.axvspan(1, 62.5, alpha=0.1)
    axes.set_xlim(0.1, 2000)
    axes.set_ylim(-30, 30)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("gain (dB)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def k_code_plot(folder, output):
    """Each stage at every k code, loaded by the next stage."""
    figure, panels = plt.subplots(1, 3, figsize=(9, 3.2), sharey=True)
    colours = plt.cm.viridis(np.linspace(0, 0.9, 8))
    for stage, axes in enumerate(panels, start=1):
        for code in range(8):
            name = f"stage{stage}.dat" if code == 7 else f"stage{stage}_k{code}.dat"
            freq, transfer = read_ratio(folder / name)
            axes.semilogx(freq / 1e6, 20 * np.log10(np.abs(transfer)), color=colours[code], label=f"k {code}")
        axes.set_title(f"stage {stage}", fontsize=9)
        axes.set_xlim(0.1, 2000)
        axes.set_ylim(-6, 16)
        axes.set_xlabel("frequency (MHz)")
        axes.grid(True, which="both", alpha=0.3)
    panels[0].set_ylabel("gain (dB)")
    panels[2].legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def wake_plot(folder, pd_fall, output):
    """Differential output as pd falls after the 30 us sleep, whole and near its final value (the power bench's window)."""
    time, value = read_waveform(folder / "full_wake.dat")
    span = (time >= pd_fall - 0.1e-6) & (time <= pd_fall + 0.8e-6)
    if span.sum() < 10:
        raise ValueError("full_wake.dat does not reach the wake-up")
    settled = value[(time >= pd_fall + 0.55e-6) & (time <= pd_fall + 0.75e-6)].mean()
    figure, panels = plt.subplots(1, 2, figsize=(8, 3.2))
    for axes, zoom in zip(panels, (False, True)):
        axes.plot((time[span] - pd_fall) * 1e9, value[span] * 1e3)
        axes.axvline(0, color="black", linewidth=0.8)
        axes.axvline(500, color="tab:red", linestyle="--", linewidth=0.8)
        axes.set_xlabel("time after pd falls (ns)")
        axes.grid(True, alpha=0.3)
        if zoom:
            for edge in (0.99, 1.01):
                axes.axhline(settled * edge * 1e3, color="grey", linestyle=":", linewidth=0.8)
            axes.set_ylim(sorted((settled * 0.95e3, settled * 1.05e3)))
            axes.set_title("near the final value, 1% band dotted", fontsize=9)
        else:
            axes.set_title("0.25 V differential input", fontsize=9)
    panels[0].set_ylabel("differential output (mV)")
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def calibration_plot(folder, output):
    """Capacitor code and cal_done through the power-on search."""
    names, columns = read_wrdata(folder / "calibration.dat")
    if len(columns) != 7:
        raise ValueError(f"calibration.dat: expected 7 columns, found {len(columns)}")
    time = columns[0]
    threshold = columns[1:6].max() / 2
    code = sum((columns[1 + bit] > threshold).astype(int) << bit for bit in range(5))
    done = columns[6] > threshold
    figure, axes = plt.subplots(figsize=(6, 3.2))
    axes.step(time * 1e9, code, where="post", label="code")
    axes.step(time * 1e9, done * 31, where="post", color="tab:red", alpha=0.6, label="cal_done")
    axes.set_ylim(-1, 33)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("capacitor code")
    axes.set_title(f"power-on search, final code {code[-1]}", fontsize=9)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def eye_plot(folder, start, skip, count, latency, output, title=None):
    """Output folded at the symbol rate over the measured symbols."""
    time, value = read_waveform(folder / "eye.dat")
    value = -value
    first = start + (skip + latency) * PERIOD
    figure, axes = plt.subplots(figsize=(6, 3.6))
    grid = np.linspace(0, 2 * PERIOD, 100)
    # Fade each trace with the count, so a long eye still shows its density.
    alpha = min(0.15, 30 / count)
    for index in range(count - 1):
        window = first + index * PERIOD + grid
        axes.plot(grid * 1e9, np.interp(window, time, value) * 1e3, color="tab:blue", alpha=alpha, linewidth=0.8)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("differential output, inverted (mV)")
    axes.set_title(title or f"{count} PAM5 symbols after 100 m of CAT5", fontsize=9)
    axes.grid(True, alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=80)


def sweep_plot(rows, calibrated, targets, output):
    """Model wp1 against capacitor code at k code 7, and k against k code at the calibrated code."""
    figure, axes = plt.subplots(2, 3, figsize=(9, 5.4))
    for stage in (1, 2, 3):
        top, bottom = axes[0, stage - 1], axes[1, stage - 1]
        for corner, code in calibrated.items():
            mine = [row for row in rows if row["corner"] == corner and row["stage"] == stage]
            pole = sorted((row["code"], float(row["wp1_mhz"])) for row in mine if row["k_code"] == 7)
            line, = top.plot(*zip(*pole), label=corner)
            top.plot(code, dict(pole)[code], "o", color=line.get_color())
            boost = sorted((row["k_code"], float(row["k"])) for row in mine if row["code"] == code)
            bottom.plot(*zip(*boost), "o-", color=line.get_color(), label=f"{corner}, code {code}")
        target = sorted((row["k_code"], float(row["k_target"])) for row in rows if row["stage"] == stage and row["corner"] == next(iter(calibrated)) and row["code"] == 0)
        bottom.plot(*zip(*target), "k--", linewidth=0.8, label="target")
        top.axhline(targets[stage - 1] / 1e6, color="k", linestyle="--", linewidth=0.8)
        top.set_title(f"stage {stage}", fontsize=9)
        top.set_xlabel("capacitor code")
        bottom.set_xlabel("k code")
        for axis in (top, bottom):
            axis.grid(True, alpha=0.3)
    axes[0, 0].set_ylabel("wp1 at k code 7 (MHz)")
    axes[1, 0].set_ylabel("k at the calibrated code")
    axes[0, 0].legend(fontsize=7)
    axes[1, 0].legend(fontsize=6)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tools/plots.py", description="Draw the datasheet plots from sign-off run folders.")
    parser.add_argument("--response", type=Path, help="run folder of the response bench")
    parser.add_argument("--eye", type=Path, help="run folder of the eye bench")
    parser.add_argument("--power", type=Path, help="run folder of the power bench")
    parser.add_argument("--calibration", type=Path, help="run folder of a bench that ran the power-on calibration")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    args = parser.parse_args(argv)
    if not any((args.response, args.eye, args.power, args.calibration)):
        parser.error("give at least one run folder")
    args.out.mkdir(parents=True, exist_ok=True)
    if args.response:
        print("drawing the cable and equalizer response")
        response_plot(args.response, args.out / "response.png")
        print(f"plot: {args.out / 'response.png'}")
        print("drawing each stage at every k code")
        k_code_plot(args.response, args.out / "kcodes.png")
        print(f"plot: {args.out / 'kcodes.png'}")
    if args.eye:
        print("drawing the eye")
        eye_plot(args.eye, 300e-9, 60, 200, 0, args.out / "eye.png")
        print(f"plot: {args.out / 'eye.png'}")
    if args.power:
        print("drawing the wake-up")
        wake_plot(args.power, 31.3e-6, args.out / "wake.png")
        print(f"plot: {args.out / 'wake.png'}")
    if args.calibration:
        print("drawing the calibration search")
        calibration_plot(args.calibration, args.out / "calibration.png")
        print(f"plot: {args.out / 'calibration.png'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
