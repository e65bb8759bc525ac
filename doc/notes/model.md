# Stage model

The stage model is model/orceq_stage.va, compiled by `make model` into build/orceq_stage.osdi. One `.model` card serves every code of a stage, and each instance takes its capacitor code and k code:

    nm1 inp inn outp outn vcm stage1 code=16 k=2

## What the model carries

Each half has its input resistor, the T network (Ra, Rb), the lead capacitor Cf, the summing and T node capacitances (cs, ct) and three shunt branches of weights 1, 2 and 4. The k code enables the branches as the k bank does (bit 0 weight 1, bit 1 weight 2, bit 2 weight 4). A branch of weight w is built as circuit/capbank.spice draws it:

| Part | Model |
|---|---|
| RT/w | three equal parts with w·cpt/2 of substrate capacitance at each inner node |
| Top node | ctop (hold switches and wiring, the same in every weight) |
| Enabled parts | w·(cfix + cstep·code) through the switches' on-resistance tsw/C, with junction cjr·C at the bottom plate |
| Off parts | the rest of w·(cfix + 31·cstep) in series with the switches' junctions cjr·C and leakage rleak·C |
| Disabled branch | every part off, so the whole bank floats on its switches' junctions |

The bank is a fixed part of 0.72·Cn and 31 steps of 0.75·Cn/31, each part on its own switch sized in proportion to it. The model follows that circuit. An older plan figure, Cn·(0.77 + 0.66·code/31), is not what was drawn. The amplifier is unchanged: a0, gbw, fp2, cin and rout.

The closed-form test (tests/test_stagemodel_closed_form.py) compiles the model and runs one stage with a near-ideal amplifier and no parasitics. With Ri = Ra + Rb it checks a DC gain of −1, a boost of 1 + n·(Ra||Rb)/RT for n enabled units, the pole 1/(RT·C) and the zero at the pole over the boost, each within 0.1%. tests/cases/model_c_doubled.patch doubles every branch capacitance in a copy of the model, and the test requires the pole check to report that miss.

## Extraction

The model bench (`signoff sim signoff/orceq.toml model --corner X`) first runs the power-on calibration deck (`bench.calibrate`) for the code that the corner calibrates to. One blocks deck at that corner then gives all the parameters of each stage:

- The op-amp gain inside each stage at 100 kHz and 200 MHz (a0, gbw, fp2) and its input capacitance at 62.5 MHz.
- Ri, Ra, Rb and Cf from a copy of the stage's passives at 1 MHz, and cs and ct from the same copy with the summing or T node driven.
- Every weight of the stage's shunt branch, enabled at codes 0 and 31 and disabled, driven at its T node from 1 MHz to 300 MHz. One set of unit values (rt, cpt, cfix, cstep, tsw, cjr, rleak, ctop) is fitted to the nine curves at once.

The branches and passives are driven against a copy of vcm's DC level that carries no AC. Their drives return current into vcm, and a drive referenced to vcm itself was moved by all the others (a fit error of up to 29% at tt before the change, from a version of the model bench that was not committed, run before commit bce511b).

The bench writes the three cards to stage_cards.spice in its run folder. It then runs one deck for each capacitor code (0, the calibrated code and 31), which holds three transistor equalizers and three model chains at k codes 0, 2 and 7 in every stage. One AC sweep per deck, from 0.99 MHz to exactly 62.5 MHz at 20 points a decade, gives both figures of each point. The gain error is the difference of the three-stage gains at 62.5 MHz and is printed as `gain_error_db` once for each point. The phase error is the largest difference of the three-stage phases from 1 MHz to 62.5 MHz.

## Results

All figures are from the schematic surroundings with the extracted op-amp and CMFB of stages 2 and 3. The tt and slow runs are `signoff sim signoff/orceq.toml model --corner tt` and `--corner slow` at commit bce511b (24816f8 before the rebase on main, and tt again at bebeb03 with the same figures). The fast run is `--corner fast` at commit bebeb03 (250978b before the rebase), which has the same model and comparison and no longer stops on the fit error. The calibrated codes are 12 at tt, 4 at slow and 21 at fast.

| Corner | Code | k | Transistors | Model | Gain error | Phase error |
|---|---|---|---|---|---|---|
| tt | 0 | 0 | 0.536 dB | 0.589 dB | 0.052 dB | 0.20° |
| tt | 0 | 2 | 7.335 dB | 7.393 dB | 0.059 dB | 0.48° |
| tt | 0 | 7 | 19.054 dB | 19.207 dB | 0.153 dB | 1.27° |
| tt | 12 | 2 | 8.877 dB | 8.965 dB | 0.088 dB | 0.46° |
| tt | 12 | 7 | 22.392 dB | 22.630 dB | 0.238 dB | 1.39° |
| tt | 31 | 2 | 10.629 dB | 10.751 dB | 0.122 dB | 0.44° |
| tt | 31 | 7 | 25.251 dB | 25.602 dB | 0.351 dB | 1.30° |
| slow | 0 | 0 | 0.831 dB | 0.871 dB | 0.040 dB | 0.16° |
| slow | 0 | 2 | 8.141 dB | 8.167 dB | 0.026 dB | 0.54° |
| slow | 0 | 7 | 20.657 dB | 20.762 dB | 0.105 dB | 1.53° |
| slow | 4 | 2 | 8.738 dB | 8.774 dB | 0.036 dB | 0.52° |
| slow | 4 | 7 | 21.850 dB | 21.984 dB | 0.134 dB | 1.59° |
| slow | 31 | 2 | 11.347 dB | 11.432 dB | 0.086 dB | 0.46° |
| slow | 31 | 7 | 25.528 dB | 25.823 dB | 0.295 dB | 1.43° |
| fast | 0 | 0 | 0.353 dB | 0.403 dB | 0.051 dB | 0.25° |
| fast | 0 | 2 | 6.588 dB | 6.659 dB | 0.071 dB | 0.42° |
| fast | 0 | 7 | 17.364 dB | 17.539 dB | 0.175 dB | 0.96° |
| fast | 21 | 2 | 8.850 dB | 8.967 dB | 0.117 dB | 0.43° |
| fast | 21 | 7 | 22.620 dB | 22.920 dB | 0.300 dB | 1.15° |
| fast | 31 | 2 | 9.708 dB | 9.840 dB | 0.132 dB | 0.44° |
| fast | 31 | 7 | 24.192 dB | 24.542 dB | 0.350 dB | 1.15° |

At k code 0 the branches carry no boost, so the three codes give the same figures, and the table shows code 0 only. The worst gain error is 0.351 dB (tt, code 31, k 7) against the specification's 1 dB. A bench run takes about 2 CPU-minutes a corner (122 s of user time at tt and 126 s at fast; the slow run was not timed).

The error grows with boost and code, and the model reads high at every point. The fit of the unit values is close for stages 2 and 3 (0.2% to 3.2% worst over 1 to 300 MHz at tt and slow) but not for stage 1 (7.8% to 9.3%, worst at 300 MHz), whose long RT strips carry more substrate capacitance than three lumped parts follow. Stage 1's fitted tsw (1.7 to 2.2 ns) and cjr (at the fit's lower bound) are therefore not physical values, and the fit moves that error into them. At fast the disabled branches' leakage below about 10 MHz is not one time constant, and the fit error of stages 2 and 3 reaches 27% to 29% at 1 MHz, where the disabled branches' admittance is small against the enabled ones. The bench prints each fit error (`stageN_bank_fit_error_pct`) and judges only the agreement.

## Design failures met

**Shunt branch read as a plain series RC.** A series RC fitted at the boost pole put the three-stage gain 1.2 dB below the transistors at typical. The RT resistors of stage 1 are long rppd strips whose substrate capacitance turns the branch into an RC line above about 10 MHz, and the disabled branches of a code load the T node through their floating bottom plates. The model carries RT's substrate capacitance and the disabled branches' parts. The 1.2 dB comes from the model bench of commit 7327ef7 at tt, model against the schematic, before commit 7603edd.

**Branch driven against vcm.** The branch current returns through vss, so a drive referenced to vcm put the generator's output impedance in series and showed a resonance near 30 MHz (the model bench of commit 7327ef7 at tt, model against the schematic). With the nine branches of each stage in one deck the same coupling set a fit error of 29%, in a version of the model bench that was not committed, run before commit bce511b. Every branch and passive drive now refers to a copy of vcm's DC level with no AC on it.

**Unit values that trade against each other.** A top-node load in proportion to the weight and the junctions of the off parts give the same admittance at every code, so the first fit returned a different split on every start. The top-node load is one value for every weight (the hold switches do not scale), which makes the fit unique. A free Levenberg-Marquardt fit also drove the switch resistance to zero and traded it against the leakage, so every value is now held within a decade of its start from the drawn RT and Cn (the leakage and the junction ratio within four).

**Junction ratio of stage 1.** Stage 1's switches are small against its capacitors (the switch width follows 1/RT), so its junction ratio is about 0.005 against 0.02 in stages 2 and 3. A start of 0.1 held within a decade left the fit at its bound with a 49% error (a version of the model bench that was not committed, run before commit bce511b). The junction ratio may now move four decades.

**Loads returned to vcm.** Next-stage loads tied to vcm pulled the generator down, and the operating point had every output low. They return to the follower instead.

**Slow corner.** With an earlier op-amp the operating point at slow had both outputs at vss in every method tried (dynamic gmin, source stepping, transient operating point), so no gain was read. The op-amp's fixed sinks on the first-stage outputs remove that state.

**Stage split in two subcircuits.** The bench stopped with "the stage netlist holds more than one subcircuit" once the stage was split into `stage_network` and `stage` for the stability bench. It now takes the passives from the one subcircuit that holds the input resistors on inp.
