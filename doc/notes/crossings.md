# Crossing runs

`make crossings` runs the shortest bench of each block (stability, trim, startup, holdcm and follower) at the crossings of the specification's ranges that the three locked corners leave out. The supply and temperature crossings are the locked slow and fast corners with `--at`. The passives against process take the corners of benches/crossings.toml, a configuration that includes signoff/orceq.toml and adds four corners, and that CI never runs. The mismatch samples are left out (`--samples 0`). Each crossing writes its log to build/crossings/NAME.log.

The figures below come from one run of each crossing at commit 043552a, the circuit of the signoff run in the README, with the drawn op-amp and CMFB simulated from their extraction and everything else from the schematic. The crossings were run in parallel with the `signoff sim` command of `make crossings` (`--samples 0`, one job each), with their logs in build/crossings/NAME.log. A first run on an earlier circuit (before the banks changed and before the op-amp was drawn) found the closed-loop pole short at slow_temp_85 (0.899) and tt_wcs (0.969), and both now clear it. That run was `make crossings` on the schematic with the circuit of commit 68659f7, written at 3a2de63.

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
| Differential phase margin, worst | ≥ 45° | 59.7° | 54.5° | 55.4° | 60.9° | 52.4° | 47.1° | 66.3° |
| Common-mode phase margin, worst | ≥ 45° | 53.7° | 48.9° | 48.4° | 54.1° | 49.1° | 49.3° | 53.0° |
| Closed-loop pole ratio, worst (project row) | ≥ 1 | 1.097 | 1.666 | 1.530 | 1.203 | 1.496 | 1.223 | 1.472 |
| Calibrated code | 1 to 30 | 4 | 22 | 21 | 4 | 22 | 21 | 4 |
| wp1 error, worst over k codes, stage 1 / 2 / 3 | ±5% | −1.1 / −1.0 / −1.4% | −0.5 / −0.5 / −0.4% | −0.9 / −0.6 / −0.7% | +1.1 / +1.2 / +1.1% | −1.2 / −1.1 / −1.1% | +0.8 / +1.3 / +1.6% | −0.1 / −0.3 / −0.7% |
| Reference start-up | ≤ 300 ns | 24.7 ns | 14.7 ns | 13.2 ns | 19.4 ns | 17.5 ns | 23.9 ns | 15.0 ns |
| Follower phase margin (project row) | ≥ 45° | 79.7° | 47.3° | 71.8° | 52.0° | 50.8° | 66.2° | 51.1° |
| Held common mode at DC (project row) | ≤ 20 mV | **37.0 mV** | 6.5 mV | 13.0 mV | 0.8 mV | 2.0 mV | 19.1 mV | 13.0 mV |
| Lowest tail Vds | ≥ 100 mV | 167 mV | 246 mV | 204 mV | 214 mV | 220 mV | 155 mV | 291 mV |
| Power-down current at DC, holdcm | | 0.63 µA | 1.43 µA | 2.14 µA | 0.88 µA | 1.01 µA | 0.72 µA | 2.58 µA |

Every locked row holds at every crossing. The settled held common mode misses at slow_temp_85 (ss, 1.08 V, 85 C), where the output common-mode offset of the CMFB balance and the follower offset add; it is listed in signoff/pending (crossing_held_dc). The differential margin at ss_bcs (47.1°) and the follower margin at fast_temp_0 (47.3°) hold with the least room.

The trim bench's rows on the ±30% RC spread are taken about the typical corner, so at a crossing they stack the spread on the crossing's own RC and leave the code's range (code 0 or 31). Those figures are not a miss of the spread rows and are left out of the table.
