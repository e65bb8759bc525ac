"""Stage model across every capacitor and k code."""

import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path


from orceq import bench
from orceq.datafile import read_wrdata
from orceq.modelruns import RunError, bench_folder, calibrated_code, stage_cards
from orceq.shelf import wp1_and_k
from orceq.stagemodel import spice_number

sys.path.insert(0, str(bench.ROOT / "tools"))
import plots  # noqa: E402

CORNERS = ("tt", "slow", "fast")
SOURCE = bench.ROOT / "model" / "orceq_stage.va"
TARGETS = (4e6, 90e6, 120e6)
CODES = range(32)
K_CODES = range(8)

# the specification's starting k of each stage, for the table
START_K = (1.8, 2.0, 3.5)

# Sweep from a hundredth of each stage's wp1, because the zero of the top k code at code 31
# sits near a tenth of it and the fit needs the flat gain below.
BELOW = 100
ABOVE = 30
POINTS_PER_DECADE = 20

# Make the amplifier ideal and drop Cf and the summing-node load, so the response is the T network
# alone. Otherwise the op-amp pole pairs with wp1 in stages 2 and 3 and moves a read of it.
IDEAL = {"a0": "1e6", "gbw": "1e15", "fp2": "0", "cin": "0", "cs": "0", "cf": "0"}

# largest relative misfit of the two-branch shelf
FIT_ERROR = 0.02


def model_parameters():
    """Parameter names that model/orceq_stage.va declares."""
    return {name.lower() for name in re.findall(r"(?m)^\s*(?:\(\*.*?\*\)\s*)?parameter\s+(?:real|integer)\s+(\w+)", SOURCE.read_text())}


def network_card(cards, stage, declared):
    """The stage's card renamed network{stage}, with the amplifier made ideal."""
    found = re.search(rf"(?im)^\.model\s+stage{stage}\s+orceq_stage\b(.*)$", cards)
    tokens = re.findall(r"(\w+)\s*=\s*(\S+)", found[1])
    values = {key.lower(): value for key, value in tokens}
    for key, value in IDEAL.items():
        if key in values or key in declared:
            values[key] = value
    for key in ("a0", "gbw", "cf", "cin"):
        if key not in values:
            raise RunError(f"the model declares no {key}, so the amplifier cannot be made ideal")
    return f".model network{stage} orceq_stage " + " ".join(f"{key}={value}" for key, value in values.items())


def sweep_deck(card, stage):
    low, high = TARGETS[stage - 1] / BELOW, TARGETS[stage - 1] * ABOVE
    lines = ["Orceq model stage across its codes", ".option num_threads=1", card, "",
             "* input about the common mode", "vcm vcm 0 0.6", "vip ip vcm dc 0 ac 0.5", "vin in vcm dc 0 ac -0.5", ""]
    lines.append("* one instance for each capacitor code and k code")
    for code in CODES:
        for k in K_CODES:
            lines.append(f"n{code}_{k} ip in o{code}_{k}p o{code}_{k}n vcm network{stage} code={code} k={k}")
    vectors = " ".join(f"h{code}_{k}" for code in CODES for k in K_CODES)
    lets = "\n".join(f"let h{code}_{k} = v(o{code}_{k}p) - v(o{code}_{k}n)" for code in CODES for k in K_CODES)
    lines += ["", ".control", "pre_osdi ./orceq_stage.osdi", "set num_threads=1",
              f"ac dec {POINTS_PER_DECADE} {low:.6e} {high * 1.0001:.6e}", lets,
              "set wr_singlescale", "set wr_vecnames", f"wrdata stage.dat {vectors}", ".endc", ".end", ""]
    return "\n".join(lines)


def read_sweep(path):
    """Frequency and each point's complex response from the sweep's wrdata file."""
    names, columns = read_wrdata(path)
    points = len(CODES) * len(K_CODES)
    if len(columns) != 1 + 2 * points:
        raise bench.BenchError(f"{path}: {len(columns) - 1} value columns, {2 * points} expected")
    response = {}
    for index, (code, k) in enumerate((code, k) for code in CODES for k in K_CODES):
        response[code, k] = columns[1 + 2 * index] + 1j * columns[2 + 2 * index]
    return columns[0], response


def k_targets():
    """k = 1 + n·(Ra||Rb)/RT of each stage and k code, from the equalizer netlist."""
    targets = []
    for values in bench.stage_parameters():
        ra, rb, rt = (spice_number(values[key]) for key in ("ra", "rb", "rt"))
        targets.append([1 + n * (ra * rb / (ra + rb)) / rt for n in K_CODES])
    return targets


def corner_sweep(corner, runs, out, commit, declared, k_target):
    model_folder = bench_folder(runs / corner, corner)
    cards = stage_cards((model_folder / "stage_cards.spice").read_text(), corner)
    calibrated = calibrated_code((model_folder / "command.log").read_text())
    print(f"{corner}: cards from {model_folder}, calibrated code {calibrated}", flush=True)

    rows = []
    for stage in (1, 2, 3):
        # run every code of one stage in one deck
        folder = out / f"sweep_{corner}" / f"stage{stage}"
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "stage.dat").unlink(missing_ok=True)
        bench.link_model(folder)
        began = time.monotonic()
        bench.run(sweep_deck(network_card(cards, stage, declared), stage), "sweep", minutes=20, place=folder)
        freq, response = read_sweep(folder / "stage.dat")
        seconds = time.monotonic() - began

        # read wp1 and k of each point
        target = TARGETS[stage - 1]
        for code in CODES:
            for k in K_CODES:
                try:
                    wp1, k_read, error, other = wp1_and_k(freq, response[code, k], target, k)
                except ValueError as failure:
                    raise bench.BenchError(f"{corner} stage {stage} code {code} k code {k}: {failure}") from None
                if error > FIT_ERROR:
                    raise bench.BenchError(f"{corner} stage {stage} code {code} k code {k}: the shelf fits within {100 * error:.1f}% only")
                rows.append({
                    "corner": corner, "stage": stage, "code": code, "k_code": k,
                    "wp1_mhz": "" if wp1 is None else f"{wp1 / 1e6:.4f}",
                    "wp1_target_mhz": f"{target / 1e6:g}",
                    "wp1_error_pct": "" if wp1 is None else f"{100 * (wp1 / target - 1):.2f}",
                    "k": f"{k_read:.4f}",
                    "k_target": f"{k_target[stage - 1][k]:.4f}",
                    "k_error_pct": f"{100 * (k_read / k_target[stage - 1][k] - 1):.2f}",
                    "other_pole_mhz": "" if other is None else f"{other / 1e6:.1f}",
                    "fit_error_pct": f"{100 * error:.3f}",
                })
        print(f"{corner}: stage {stage}, {len(CODES) * len(K_CODES)} points in {seconds:.1f} s", flush=True)
    return rows, calibrated


def print_table(rows, corner, calibrated):
    """wp1 against code at k code 2 and 7, and k against k code at the calibrated code."""
    for stage in (1, 2, 3):
        mine = [row for row in rows if row["stage"] == stage]
        print(f"{corner} stage {stage}: wp1 target {TARGETS[stage - 1] / 1e6:g} MHz, starting k {START_K[stage - 1]}")
        print("  code  wp1 MHz, k code 2  wp1 MHz, k code 7")
        for code in CODES:
            two = next(row for row in mine if row["code"] == code and row["k_code"] == 2)
            seven = next(row for row in mine if row["code"] == code and row["k_code"] == 7)
            mark = "  calibrated" if code == calibrated else ""
            print(f"  {code:4d}  {two['wp1_mhz']:>17}  {seven['wp1_mhz']:>17}{mark}")
        print(f"  k code  k at code {calibrated}  target  wp1 MHz  wp1 error %")
        for k in K_CODES:
            row = next(row for row in mine if row["code"] == calibrated and row["k_code"] == k)
            print(f"  {k:6d}  {row['k']:>11}  {row['k_target']:>6}  {row['wp1_mhz'] or '-':>7}  {row['wp1_error_pct'] or '-':>11}")


def summary(rows, corner, calibrated):
    """Figures of one corner: the calibrated code's worst wp1 and k errors over k codes 1 to 7, and the wp1 span."""
    figures = {}
    for stage in (1, 2, 3):
        mine = [row for row in rows if row["stage"] == stage and row["k_code"] > 0]
        at_code = [row for row in mine if row["code"] == calibrated]
        wp1_errors = [float(row["wp1_error_pct"]) for row in at_code]
        k_errors = [float(row["k_error_pct"]) for row in at_code]
        figures[f"{corner}_stage{stage}_wp1_error_low_pct"] = min(wp1_errors)
        figures[f"{corner}_stage{stage}_wp1_error_high_pct"] = max(wp1_errors)
        figures[f"{corner}_stage{stage}_k_error_worst_pct"] = max(k_errors, key=abs)
        span = [float(row["wp1_mhz"]) for row in mine if row["k_code"] == 7 and row["code"] in (0, 31)]
        figures[f"{corner}_stage{stage}_wp1_code0_mhz"] = span[0]
        figures[f"{corner}_stage{stage}_wp1_code31_mhz"] = span[1]
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model_sweep.py", description="Sweep the stage model over every capacitor and k code.")
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--runs", type=Path, default=bench.ROOT / "build" / "model",
                        help="folder that holds one signoff sim --out folder of the model bench per corner")
    parser.add_argument("--out", type=Path, default=bench.ROOT / "build" / "model")
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=bench.ROOT, capture_output=True, text=True).stdout.strip() or "unknown"
    declared = model_parameters()
    k_target = k_targets()
    out = args.out.resolve()

    all_rows, figures, calibrated = [], {}, {}
    for corner in args.corner:
        rows, calibrated[corner] = corner_sweep(corner, args.runs.resolve(), out, commit, declared, k_target)
        print_table(rows, corner, calibrated[corner])
        figures.update(summary(rows, corner, calibrated[corner]))
        all_rows += rows

    # write the table and the plots
    table = out / "sweep.csv"
    with open(table, "w", newline="") as handle:
        handle.write(f"# Stage model code sweep, written by benches/model_sweep.py (make model-sweep) at commit {commit}\n")
        writer = csv.DictWriter(handle, fieldnames=list(all_rows[0]))
        writer.writeheader()
        writer.writerows(all_rows)
    plots.sweep_plot(all_rows, calibrated, TARGETS, out / "sweep.png")
    print(f"wrote {table} and {out / 'sweep.png'}")
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, RunError, OSError, ValueError) as error:
        print(f"model_sweep: {error}", file=sys.stderr)
        sys.exit(1)
