# Crossing runs

`make crossings` runs the shortest bench of each block (stability, trim, startup, holdcm and follower) at the crossings of the specification's ranges that the three locked corners leave out. The supply and temperature crossings are the locked slow and fast corners with `--at`. The passives against process take the corners of benches/crossings.toml, a configuration that includes signoff/orceq.toml and adds four corners, and that CI never runs. The mismatch samples are left out (`--samples 0`). Each crossing writes its log to build/crossings/NAME.log.

The figures below come from one run of `make crossings` on the schematic (transistor netlists with estimated wire loads, no layout), with the circuit of the commit that split the op-amp and CMFB into full and quarter cells, before the drawn op-amp and CMFB were simulated from their extraction.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| slow_temp_85 | ss | 1.08 V | 85 C | wcs |
| fast_temp_0 | ff | 1.32 V | 0 C | bcs |
| fast_vdd_1.08 | ff | 1.08 V | 85 C | bcs |
| tt_wcs | tt | 1.2 V | 27 C | wcs |
| tt_bcs | tt | 1.2 V | 27 C | bcs |
| ss_bcs | ss | 1.08 V | 0 C | bcs |
| ff_wcs | ff | 1.32 V | 85 C | wcs |

## Results

| Figure | Limit | slow_temp_85 | fast_temp_0 | fast_vdd_1.08 | tt_wcs | tt_bcs | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|
| Differential phase margin, worst | ≥ 45° | 70.4° | 65.7° | 66.1° | 72.8° | 62.4° | 54.4° | 79.3° |
| Common-mode phase margin, worst | ≥ 45° | 55.4° | 48.9° | 48.7° | 54.4° | 49.5° | 50.7° | 54.1° |
| Closed-loop pole ratio, worst (project row) | ≥ 1 | **0.899** | 1.369 | 1.263 | **0.969** | 1.241 | 1.029 | 1.179 |
| Same, with the plan's NG formula (printed) | | 0.862 | 1.328 | 1.225 | 0.930 | 1.203 | 0.998 | 1.135 |
| Calibrated code | | 2 | 22 | 21 | 3 | 22 | 22 | 2 |
| wp1 error, stage 1 / 2 / 3 | ±5% | +0.8 / −0.2 / −0.6% | +0.5 / +1.2 / +1.6% | −0.1 / +0.8 / +1.1% | −0.2 / −1.1 / −1.5% | −0.2 / +0.6 / +1.0% | −0.1 / +0.8 / +1.1% | +1.2 / +0.1 / −0.3% |
| Reference start-up | ≤ 300 ns | 25.5 ns | 14.8 ns | 12.8 ns | 19.0 ns | 17.4 ns | 23.9 ns | 15.1 ns |
| Follower phase margin (project row) | ≥ 45° | 67.3° | 51.3° | 61.7° | 55.5° | 53.9° | 58.1° | 54.1° |
| Held common mode at DC, holdcm (no row) | | 22.1 mV | 12.3 mV | 6.5 mV | 4.4 mV | 4.4 mV | 17.2 mV | 21.1 mV |
| Power-down current at DC, holdcm | | 0.63 µA | 1.50 µA | 1.98 µA | 0.90 µA | 1.02 µA | 0.72 µA | 2.50 µA |

Every locked row holds at every crossing. The closed-loop pole row misses at slow_temp_85 and tt_wcs, in stages 2 and 3 at the top k codes, as it does at the slow corner (0.857). The reference is a constant-gm cell on rppd, so wt falls with wcs resistors while the calibration holds wp1 at its target, and at ss the op-amp's wt is 1.6 GHz against the 2.0 GHz that it was sized for. The row stays as it is and is listed as pending.

The held common mode at DC is not a row, but at slow_temp_85 and ff_wcs it reads above the 20 mV that the held_cm row allows its transient figure, so the power bench should be run at those two crossings too.
