# Model runs

Two make targets run the stage model (model/orceq_stage.va) outside CI, on the cards that the model bench extracts at each corner. `make model-cards` runs `signoff sim signoff/orceq.toml model --corner CORNER --out build/model/CORNER` for tt, slow and fast, and both targets depend on it. Every figure below is from the model unless it names a transistor run.

| Target | Script | Results |
|---|---|---|
| `make model-eye` | benches/model_eye.py | build/model/eye_CORNER.txt and eye_CORNER.png |
| `make model-sweep` | benches/model_sweep.py | build/model/sweep.csv and sweep.png |

Each target exits non-zero when a model bench, an ngspice run or a measurement fails, or when a figure is missing.

## Long eye

The deck has the eye bench's source, 50 Ohm source and termination, cable (benches/cable.spice), 15 fF wire loads and 0.5 pF ADC load, with three model stages at the k codes of benches/codes_100m.spice and the capacitor code that the model bench calibrates (code_calibrated). The source sends 2,100 PRBS symbols from orceq/pam5.py with seed 0x1D2B (the eye bench uses 0x5A3C), starting at 100 ns. orceq/eye.py measures it with `--polarity -1 --skip 60 --latency 0 40 --count 2000`. The deck runs `tran 0.25n` with no largest step of its own, so ngspice steps at most 0.25 ns, and it sets no reltol. These were the eye bench's measurement options and step when the figures below were made (commit f70fcce). The eye bench now searches latencies 0 to 4 with a largest step of 0.5 ns and reltol 1e-3, and the model eye keeps its own settings. The same deck also runs the eye bench's own 300 symbols and measures 200 of them from 300 ns, as the eye bench does, so the model and transistor eyes can be compared on one sequence.

| Corner | Code | Model, 2,000 symbols | Model, eye bench symbols | Transistors, eye bench |
|---|---|---|---|---|
| tt | 12 | 73.2% | 79.7% | 81.1% |
| slow | 4 | 71.6% | 77.3% | 78.9% |
| fast | 21 | 74.6% | 81.2% | 80.1% |

The model figures come from `make model-eye model-sweep` at commit f70fcce, which took about 14 minutes for both targets, nearly all of it the three model benches (each model eye runs in 4 to 6 s). The transistor figures are the eye bench of the CI run at commit 57cac65 (`signoff run signoff/orceq.toml`, extracted op-amp and CMFB), on the same circuit and codes. On the same 200 symbols the model reads 1.4 and 1.6 points below the transistors at tt and slow and 1.1 points above them at fast.

A first run at commit da32aba (on a branch, before the k code tie below was corrected, so at k codes 1, 7 and 2) gave 43.1, 39.9 and 44.5% over 2,000 symbols and 57.6, 54.9 and 58.3% on the eye bench's symbols, 1.4 to 1.6 points below the transistor eye bench of that time (the eye bench in the CI run at commit c4cce32, extracted op-amp and CMFB).

The long eye is lower because a longer sequence holds worse symbol patterns. Measured on the first 200, 500, 1,000 and 2,000 symbols of the tt record of the first run, the model eye was 59.7%, 51.3%, 43.8% and 43.1%.

## Code sweep

For each corner and stage, one ngspice deck holds 256 instances of the stage, one for each capacitor code 0 to 31 and k code 0 to 7, and runs one .ac from a hundredth of the stage's wp1 target to 30 times it. The deck copies the stage's card with the amplifier made ideal (a0, gbw, fp2, cin, cs and cf replaced), because the op-amp pole pairs with wp1 in stages 2 and 3 and would move a read of it. The response is then the T network alone.

orceq/shelf.py fits the response with a DC gain and up to three series R-C branches seen through Ra||Rb, adding one at a time until the fit is within 0.2%. The slowest branch is the enabled one, so its pole is wp1 and 1 plus its share is k. The faster ones carry the disabled branches and the parasitics of RT. At k code 0 no wp1 is read and k is 1. The worst misfit over the three corners is 0.042%. The targets are wp1 of 4, 90 and 120 MHz and k = 1 + n·(Ra||Rb)/RT from the equalizer netlist (1.35, 1.5 and 1.36 at k code 1 up to 3.45, 4.5 and 3.52 at k code 7). The specification's starting k of 1.8, 2 and 3.5 lie at k codes 2, 2 and 7.

| Figure | Stage | tt, code 12 | slow, code 4 | fast, code 21 |
|---|---|---|---|---|
| wp1 error at the calibrated code, k codes 1 to 7 | 1 | −1.21 to −1.08% | +0.09 to +0.23% | −0.32 to −0.19% |
| | 2 | −1.09 to −0.85% | +0.72 to +1.00% | −0.22 to −0.01% |
| | 3 | −1.59 to −1.11% | 0.00 to +0.54% | −0.54 to −0.13% |
| Worst k error at the calibrated code | 1 / 2 / 3 | −0.09 / +0.08 / +0.17% | −1.00 / −0.33 / −0.23% | +0.23 / +0.16 / +0.29% |
| wp1 at code 0 and 31, k code 7 | 1 | 5.45 to 2.76 MHz | 4.51 to 2.29 MHz | 6.64 to 3.35 MHz |
| | 2 | 123.1 to 62.1 MHz | 102.4 to 51.6 MHz | 149.5 to 75.6 MHz |
| | 3 | 163.0 to 82.8 MHz | 135.6 to 68.8 MHz | 197.8 to 100.8 MHz |

These come from `make model-sweep` at commit f70fcce (the first run at da32aba gave the same figures). The sweep takes about 9 s of ngspice a corner, and the fits and the model benches the rest. The trim bench reads −1.1 / −1.0 / −1.2% at tt, +1.1 / +1.3 / +1.1% at slow and −0.4 / −0.2 / +0.3% at fast on transistors (trim bench in the CI run at commit c4cce32, which the datasheet then held, schematic, with the same figures in the CI run at 57cac65), so the model's wp1 after calibration is within 0.4 points of them at tt, 1.1 at slow and 0.5 at fast. From code 31 to code 0 at k code 7, wp1 moves from 31% below to 36% above its target at tt, from 43% below to 13 or 14% above it at slow, and from 16% below to 65 or 66% above it at fast.

## k codes of the 100 m setting

benches/codes_100m.spice tied k1_0 high and k1_1 and k1_2 low, which is k code 1 in stage 1, while its comment, the datasheet and the other benches (model, response, holdcm, follower) use 2, 7 and 2. The eye, linearity and power benches include that file, so until it was corrected their transistor runs were at k codes 1, 7 and 2, and so was the first model eye above (its figures compare with the eye bench as it then stood). With the file corrected, `signoff sim signoff/orceq.toml eye --corner tt` reads 81.1% in place of the 59.0% of the CI run at commit c4cce32, and the power bench reads a wake-up of 200.9, 211.7 and 190.7 ns at tt, slow and fast (in place of 171.7, 184.5 and 161.6 ns in the same CI run), because stage 1's shelf of k − 1 now decays from a larger step. Held common mode moves from 26.0 to 23.9 mV at slow and from 74.8 to 68.5 mV at fast. These runs are on the working tree of commit 1497b29 with only that file changed, extracted op-amp and CMFB.

## Design failures met

**Sweep started too high.** A sweep from a thirtieth of wp1 failed at slow in stage 2, code 31 and k code 7, because the zero of that point sits near 11.6 MHz and the lowest point (3 MHz) was already 11° off the real axis. The sweep now starts at a hundredth of wp1. The failure was met in `make model-sweep` at commit 6157fda, on the model.

**One branch split in two.** With three branches fitted at once (on a card written by hand for the earlier model), a stage whose branch is a plain R-C split it into two terms with the same pole, and the slowest term then carried only part of k (−57% in stage 2, a probe fit on the model that was not committed, run before commit 987b394). Branches are now added one at a time until the fit holds, and terms within 5% in pole are joined.
