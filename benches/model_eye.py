"""Long PRBS eye on the stage model."""

import argparse
import subprocess
import sys
import time
from pathlib import Path

from orceq import bench
from orceq.modelruns import RunError, bench_folder, calibrated_code, stage_cards
from orceq.pam5 import PERIOD, source_text, symbols

sys.path.insert(0, str(bench.ROOT / "tools"))
import plots  # noqa: E402

CORNERS = ("tt", "slow", "fast")

# long eye, its own seed (the eye bench uses the default 0x5A3C)
SEED = 0x1D2B
SYMBOLS = 2100
COUNT = 2000
START = 100e-9

# measurement, the eye bench's except for a wider latency search
SKIP = 60
LATENCY = (0, 40)
POLARITY = -1
STEP = "0.25n"

# the eye bench's own 300 symbols, for a model eye beside the transistor one
SHORT_SOURCE = bench.ROOT / "benches" / "pam5_source.spice"
SHORT_SYMBOLS = bench.ROOT / "benches" / "pam5_symbols.txt"
SHORT_START = 300e-9
SHORT_COUNT = 200
SHORT_STOP = 2.7e-6

DECK = """Orceq model eye after 100 m of CAT5
.option num_threads=1
.include "{cable}"
.include "{source}"
{cards}

* common mode of the source and termination
vcm vcm 0 0.6
vgnd vss 0 0

* PAM5 source, 100 Ohm, through the cable
xsrc sp sn vcm pam5_source
rsp sp ap 50
rsn sn an 50
xcable ap an bp bn cable

* termination with its centre tap on vcm
rtp bp vcm 50
rtn bn vcm 50

* three model stages at the 100 m k codes and one capacitor code, with the equalizer's wire loads
nm1 bp bn m1p m1n vcm stage1 code={code} k={k1}
nm2 m1p m1n m2p m2n vcm stage2 code={code} k={k2}
nm3 m2p m2n outp outn vcm stage3 code={code} k={k3}
cw1 m1p vss 15f
cw2 m1n vss 15f
cw3 m2p vss 15f
cw4 m2n vss 15f

* ADC load
cadcp outp vss 0.5p
cadcn outn vss 0.5p

.control
pre_osdi ./orceq_stage.osdi
set num_threads=1
save outp outn
tran {step} {stop:.6e}
set wr_singlescale
set wr_vecnames
wrdata eye.dat v(outp) v(outn)
.endc
.end
"""


def measure(folder, symbols_path, start, count):
    """Run the eye measurement on a run folder's eye.dat, with the eye bench's options and a latency search of 0 to 40."""
    command = [sys.executable, "-m", "orceq.eye", str(folder / "eye.dat"), str(symbols_path), "--start", f"{start:g}",
               "--polarity", str(POLARITY), "--skip", str(SKIP), "--count", str(count), "--latency", *map(str, LATENCY)]
    done = subprocess.run(command, cwd=bench.ROOT, capture_output=True, text=True)
    (folder / "eye.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode != 0:
        raise bench.BenchError(f"eye measurement in {folder}: {done.stderr.strip()}")
    found = bench.figures(done.stdout)
    for name in ("eye_pct", "eye_latency", "eye_phase_ns", "eye_worst_opening", "eye_spacing_v"):
        if name not in found:
            raise bench.BenchError(f"eye measurement in {folder} printed no {name}")
    return found


def simulate(folder, source, stop, cards, code, k):
    """Write and run one model eye deck in its own folder; return the seconds it took."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("eye.dat", "eye.log"):
        (folder / stale).unlink(missing_ok=True)
    bench.link_model(folder)
    deck = DECK.format(cable=bench.ROOT / "benches" / "cable.spice", source=source, cards=cards, code=code,
                       k1=k[0], k2=k[1], k3=k[2], step=STEP, stop=stop)
    began = time.monotonic()
    bench.run(deck, "eye", minutes=60, place=folder)
    if not (folder / "eye.dat").exists():
        raise bench.BenchError(f"{folder}: ngspice wrote no eye.dat")
    return time.monotonic() - began


def corner_eye(corner, runs, out, commit):
    """Long and short model eyes at one corner, with a results file and a plot."""
    model_folder = bench_folder(runs / corner, corner)
    cards = stage_cards((model_folder / "stage_cards.spice").read_text(), corner)
    code = calibrated_code((model_folder / "command.log").read_text())
    k = bench.codes_100m()
    print(f"{corner}: cards from {model_folder}, capacitor code {code}, k codes {k[0]}, {k[1]}, {k[2]}", flush=True)

    # write the long source with its own seed
    folder = out / f"eye_{corner}"
    folder.mkdir(parents=True, exist_ok=True)
    levels = symbols(SYMBOLS, SEED)
    (folder / "pam5_source.spice").write_text(source_text(levels, START))
    (folder / "pam5_symbols.txt").write_text("".join(f"{level}\n" for level in levels))

    # run the long eye
    stop = START + SYMBOLS * PERIOD
    seconds = simulate(folder, folder / "pam5_source.spice", stop, cards, code, k)
    found = measure(folder, folder / "pam5_symbols.txt", START, COUNT)
    print(f"{corner}: long eye {found['eye_pct']:.3f}% over {COUNT} symbols in {seconds:.0f} s", flush=True)

    # run the eye bench's own symbols on the model
    short_folder = out / f"eye_short_{corner}"
    short_seconds = simulate(short_folder, SHORT_SOURCE, SHORT_STOP, cards, code, k)
    short = measure(short_folder, SHORT_SYMBOLS, SHORT_START, SHORT_COUNT)
    print(f"{corner}: eye bench symbols {short['eye_pct']:.3f}% over {SHORT_COUNT} symbols in {short_seconds:.0f} s", flush=True)

    # record and draw
    lines = [
        f"# Model eye at {corner}, written by benches/model_eye.py (make model-eye) at commit {commit}",
        f"# cards: {model_folder / 'stage_cards.spice'}",
        f"corner = {corner}",
        f"code = {code}",
        f"k1 = {k[0]}", f"k2 = {k[1]}", f"k3 = {k[2]}",
        f"seed = {SEED:#06x}",
        f"symbols = {COUNT}",
        f"eye_pct = {found['eye_pct']:.3f}",
        f"eye_latency = {found['eye_latency']:.0f}",
        f"eye_phase_ns = {found['eye_phase_ns']:.3f}",
        f"eye_worst_opening = {found['eye_worst_opening']:.0f}",
        f"eye_spacing_v = {found['eye_spacing_v']:.5f}",
        f"eye_seconds = {seconds:.1f}",
        f"bench_symbols_eye_pct = {short['eye_pct']:.3f}",
        f"bench_symbols_eye_seconds = {short_seconds:.1f}",
    ]
    (out / f"eye_{corner}.txt").write_text("\n".join(lines) + "\n")
    plots.eye_plot(folder, START, SKIP, COUNT, int(found["eye_latency"]), out / f"eye_{corner}.png",
                   title=f"Model, {corner}: {COUNT} PAM5 symbols after 100 m of CAT5, inner eye {found['eye_pct']:.1f}%")
    print(f"{corner}: wrote {out / f'eye_{corner}.txt'} and {out / f'eye_{corner}.png'}", flush=True)
    return found["eye_pct"], short["eye_pct"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/model_eye.py", description="Run the long PRBS eye on the stage model.")
    parser.add_argument("--corner", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--runs", type=Path, default=bench.ROOT / "build" / "model",
                        help="folder that holds one signoff sim --out folder of the model bench per corner")
    parser.add_argument("--out", type=Path, default=bench.ROOT / "build" / "model")
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=bench.ROOT, capture_output=True, text=True).stdout.strip()

    results = {}
    for corner in args.corner:
        results[corner] = corner_eye(corner, args.runs.resolve(), args.out.resolve(), commit or "unknown")
    for corner, (long_eye, short_eye) in results.items():
        print(f"model_eye_{corner}_pct = {long_eye:.3f}")
        print(f"model_eye200_{corner}_pct = {short_eye:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (bench.BenchError, RunError, OSError, ValueError) as error:
        print(f"model_eye: {error}", file=sys.stderr)
        sys.exit(1)
