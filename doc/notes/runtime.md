# Sign-off run time

The sign-off must finish on a 2-core machine inside CI's 120 minutes, so its user time is held under 150 CPU-minutes. At commit 905da21 it took 259 CPU-minutes, most of it in the three whole-macro transients (eye, power, linearity) and in the calibration transients that trim, reset_pd, model, response, holdcm and follower start with. Each bench was shortened on its own merits, and no bench, corner or mismatch sample left the sign-off.

## What changed

The calibration transient (benches/calibration.spice) runs at reltol 1e-3 with steps of at most 0.25 ns and stops at 820 ns, five clocks after cal_done rises. Before, it ran to 1 µs with a largest step of 50 ps, the default for its 50 ps print step. The reset_pd bench stops five clocks after its own cal_done.

The eye, linearity and power decks run at reltol 1e-3 with gear, in place of the global 1e-4. Their clock runs for 80 periods from 244 ns, seven periods before rst_n is released and 13 after cal_done rises near 780 ns. Before that the calibrator is held in reset, and after it the macro's clock gate blocks the clock, so the only load that the pin's clock still drives is the NAND2 input. A free-running source would put four breakpoints into every 8 ns period, and those set about 35 time points a period. The eye bench searches latencies 0 to 4 symbols (its best is 0) and its record ends at 2.42 µs. The linearity bench reads HD3 over two cycles from 1.3 µs, with trtol back at 7 (ngspice lowers it to 1 when a deck holds XSPICE devices).

The power bench runs the clock in the long sleep only for the 150 ns before pd falls, where it reads the power-down current with the clock running. A timing grid (a source that is not connected to the macro) holds the step to 0.5 ns for 30 ns after pd rises, 2 ns up to 200 ns, 1 ns for 300 ns after pd falls and 5 ns up to 0.8 µs, because with the clock gone the 50 ns largest step of the sleep moved the wake-up by 11 ns and the held common mode by 8% in a trial run of the power bench at tt with the clock stopped and no grid (working tree of 65eff1e, not committed). The final value of the wake is read 0.55 to 0.75 µs after pd falls.

The stability bench was not shortened. Its time goes into 41 operating points that fall back to gmin stepping, and running both modes in one injection moved the margins by up to 0.45° on the asymmetric extraction, so the four injections of each setting were kept.

## Figures before and after

Every run below is `signoff sim signoff/orceq.toml BENCH --corner CORNER` on this machine with other simulations running beside it, which adds 10 to 30% of user time. "Before" is commit 905da21 (or its equal da01a30), "after" is the commit named. The view is the drawn op-amp and CMFB extracted inside schematic surroundings, except trim, trim_drift and reset_pd, which are schematic.

| Bench | Corner | CPU before (s) | CPU after (s) | Figure before | Figure after | After at |
|---|---|---|---|---|---|---|
| eye | tt | 1054 | 330 | eye 81.09 % | 80.89 % | f13a278 |
| eye | slow | | 331 | 78.86 % (CI run at 57cac65) | 79.16 % | f13a278 |
| eye | fast | | 328 | 80.05 % (CI run at 57cac65) | 79.77 % | f13a278 |
| linearity | tt | 876 | 128 | HD3 −54.08 dBc | −54.07 dBc | f13a278 |
| linearity | slow | | 131 | −47.80 dBc (CI run at 57cac65) | −47.79 dBc | f13a278 |
| linearity | fast | | 126 | −56.42 dBc (CI run at 57cac65) | −56.19 dBc | f13a278 |
| power | tt | 877 | 391 | wake 200.87 ns, held_cm 11.40 mV, pd 0.946 µA | 200.92 ns, 11.46 mV, 0.973 µA | f13a278 |
| trim | tt, 10 samples, rcscale 0.7 and 1.3 (13 runs) | 925 | 302 | codes 12, samples 12 12 12 11 11 12 12 12 11 12, rcscale 29 and 2 | the same codes and wp1 errors | ded2e02 |
| trim | slow, fast (3 runs each) | 211, 234 | 80, 79 | codes 4 and 21 | the same | ded2e02 |
| reset_pd | tt, slow, fast | 149, 147, 163 | 68, 48, 66 | code difference 0, cal_done 1 | the same | 68c9c14 |
| model | tt | 143 | 110 | code 12, gain error 0.351 dB | the same | ded2e02 |
| response | tt | 91 | 52 | flatness 0.438 dB, boosts 9.645, 11.311, 9.455 dB | the same | f13a278 |
| holdcm | tt, 10 samples (11 runs) | 67 | 306 | held_dc 23.07 mV (sample 8) | the same | baeff61 and ded2e02 |

The wake after the worst sleep was 175.8 ns on the equalizer alone before and is 178.2 ns on the whole macro after, because it is now a different run (the first sleep after calibration of the whole macro). holdcm and follower now calibrate before their operating points, so their time grew. Of the power bench's per-node held figures, stage 1's series-capacitor node moved from 4.27 to 5.14 mV (its active level differs by 0.9 mV at reltol 1e-3), while the row's figure, the largest over the nodes, moved by 0.5%.

## The whole sign-off

`bash .ci/run` in a fresh clone of commit 7d61ba9, with an empty HOME and PYTHON_EXE unset, exited 0 in 15.9 minutes of wall time on 8 cores, with 96.9 CPU-minutes of user time (`/usr/bin/time`, every child process counted). On 2 cores that is about 50 minutes. The run folders' spans add up to 97.2 minutes, which divides the time by bench (each run is one ngspice thread):

| Bench | Runs | Minutes |
|---|---|---|
| power | 3 | 20.1 |
| eye | 3 | 15.1 |
| stability | 3 | 12.0 |
| loop (drawn op-amp) | 3 | 8.3 |
| linearity | 3 | 6.5 |
| holdcm | 13 | 6.5 |
| trim | 15 | 5.5 |
| model | 3 | 4.3 |
| flow | 1 | 2.9 |
| reset_pd | 3 | 2.5 |
| trim_drift | 6 | 2.4 |
| response | 3 | 2.0 |
| comparator | 3 | 1.8 |
| follower | 3 | 1.6 |
| logic | 1 | 1.6 |
| opamp_ol | 3 | 1.5 |
| logic fault | 1 | 1.3 |
| capacitor fault (trim) | 3 | 1.2 |
| startup and its fault | 6 | 0.4 |

## Share of each bench

The shares below are the budget of the 150 CPU-minutes, with the count of runs that `signoff run` makes of each bench (three corners, mismatch samples and `at` points at tt, and the planted faults).

| Bench | Runs | Share (CPU-minutes) |
|---|---|---|
| eye | 3 | 24 |
| power | 3 | 24 |
| stability | 3 | 15 |
| linearity | 3 | 12 |
| trim and trim_drift | 15 and 6, and 3 for the capacitor fault | 12 |
| holdcm | 13 | 7 |
| model | 3 | 6 |
| logic | 1, and 1 for the logic fault | 5 |
| flow | 1 | 5 |
| reset_pd | 3 | 4 |
| response | 3 | 3 |
| follower, opamp_ol, comparator, startup | 3 each, and 3 startup runs for its fault | 7 |
| drawn op-amp (DRC, LVS, extraction, loop bench at 3 corners, layout fault) | | 14 |
| build and tests | | 2 |
| margin | | 10 |
| total | | 150 |

## After the power-down issue

`bash .ci/run` in a fresh clone of commit 5014358, run the same way, exited 0 in 30.7 minutes of wall time with 184.7 CPU-minutes of user time, over the 150 that this note sets. Minutes by bench, from each run folder's first and last file (eye, linearity and the loop bench of the op-amp configuration were not read this way): stability 44.8, power 30.1, holdcm 13.7, model 10.6, trim 6.9, response 5.8, opamp_ol 4.0, flow 3.1, trim_drift 2.8, follower 2.8, reset_pd 2.7, logic 1.8, the logic and capacitor faults 1.6 and 1.5. The stability bench runs the same 41 operating points and AC sweeps as before, each about four times slower on the new extracted op-amp and CMFB; the power bench gained the entry grid from the pd edge; holdcm gained a second sample set's worth of time in its power-down points. No cut has been made yet, and the miss stands in signoff/pending as ci_cpu_budget.
