# Orceq receive equalizer

Orceq restores the loss of 100 m of CAT5 ahead of the ADC of a 1000BASE-T receiver, so the PAM5 eye at 125 Mbaud is open without a digital FFE. It is a hard macro on IHP SG13G2 built from 1.2 V sg13_lv devices, rppd and rhigh resistors and cap_cmim capacitors, and it draws a few microamps in power-down.

## Design

Three inverting stages are cascaded. Each stage is a fully differential two-stage Miller op-amp with an input resistor R_I and a T-network feedback of Ra and Rb. The T node carries a shunt branch of RT in series with a capacitor C to vss, so the gain is unity at DC and k = 1 + (Ra||Rb)/RT above the boost pole wp1 = 1/(RT·C), with its zero at wp1/k. A lead capacitor Cf at each summing node keeps the loop stable at every code.

The shunt branch is built from three binary-weighted unit branches with the same time constant, so the 3-bit k code of a stage sets its boost and leaves wp1 where it is. Every capacitor is a fixed part plus five binary segments, and one 5-bit capacitor code, shared by every stage and the replica, sets all of them. All switches sit on capacitor bottom plates, so no switch is in series with the signal at the common-mode level.

| Stage | wp1 | R_I | Ra, Rb | RT unit | k per code step | k at code 7 |
|---|---|---|---|---|---|---|
| 1 | 4 MHz | 16 kOhm | 8, 8 kOhm | 11.43 kOhm | 0.35 | 3.45 |
| 2 | 90 MHz | 4 kOhm | 2.8, 1.2 kOhm | 1.68 kOhm | 0.5 | 4.5 |
| 3 | 120 MHz | 4 kOhm | 2.8, 1.2 kOhm | 2.333 kOhm | 0.36 | 3.52 |

For 100 m of CAT5 use k codes 2, 7 and 2 in stages 1, 2 and 3.

A constant-gm reference on rppd biases every op-amp, so the op-amp bandwidth tracks the resistors. A follower drives vcm from an NMOS Vgs replica while the macro is active. The same replica stays on in power-down and holds the stage outputs and the series-capacitor nodes near the active common mode, though not yet within the 20 mV of the held_cm row (see Power-down and wake-up).

## Calibration

At power-on a successive-approximation search sets the capacitor code against a replica RC built from the same rppd and cap_cmim units. The search starts 40 clocks after rst_n is released with pd low. Each bit takes four clocks: the replica capacitor is reset, charged from vdd for exactly one clock period, and compared with a fixed ratio of vdd. A capacitor voltage above the threshold means that RC is short, so the trial bit is kept. The threshold is shifted by half a code step, so the search rounds. cal_done rises one clock after the last bit, about 60 clocks after the release, and the clock gate at the pin (a NOR2 of pd and cal_done enabling a NAND2 and an inverter) then stops the clock inside the macro. From reset until the search starts, every segment and branch switch of the stages is held on, whatever the k code, so each capacitor's bottom plate starts at vss and none keeps the voltage of the supply ramp into a later power-down.

The code is held through power-down, and only rst_n starts a new search. A pd pulse during a search returns the logic to its wait, and the search starts again from the top bit once pd is low for 40 clocks.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | receive pair after the 100 Ohm termination |
| outp, outn | output | equalized output to the ADC, 0.5 pF load each |
| vcm | output | common-mode reference for the termination centre tap |
| clk | input | 125 MHz clock |
| rst_n | input | active-low reset, releasing it starts calibration |
| pd | input | power-down, active high |
| k1_0..k1_2, k2_0..k2_2, k3_0..k3_2 | input | boost code of each stage, LSB first |
| code_0..code_4 | output | calibrated capacitor code, LSB first |
| cal_done | output | calibration finished |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

## Pin timing

| Pin | Timing |
|---|---|
| clk | 125 MHz, 8 ns period, 50% duty cycle. Used only by the calibration, and gated off inside the macro in power-down and after cal_done. |
| rst_n | Asynchronous assertion clears the code and cal_done. The search starts 40 or 41 clocks after release with pd low, one clock more when the release falls close to a clock edge. |
| pd | Asynchronous in both directions. pd during a search returns the logic to its wait, and the search restarts from the top bit 40 or 41 clocks after pd falls. pd after cal_done leaves the code as it is. |
| cal_done | Rises about 60 clocks (480 ns) after the release, and stays high until rst_n is asserted. The eye bench at tt reads cal_done at 780 ns for a release at 301 ns (CI run at commit 57cac65, extracted). |
| code_0..code_4 | Valid while cal_done is high, static until the next reset. |
| k1..k3 | Static settings. A change of code while active moves the stage's response through a transient that is not characterised, so change them in power-down or before calibration. |
| inp, inn | Differential input on vcm, 0.5 Vppd at the line side of 100 m of cable. |

## Power-down and wake-up

When pd rises, entry is make-before-break (doc/notes/powerdown.md). The output sinks of every op-amp fade over tens of ns while the common-mode loop keeps the output PMOS equal to them. Each op-amp then raises its own pdl, which shuts the output devices by their gates, closes the stage's hold switches onto vcm and opens the op-amp's and CMFB's supply switches. About 0.4 µs (fast) to 0.8 µs (slow) after pd, the vcm follower's supply switches open, then its gates shut, and the reference core stops. From then on an always-on sleeping amplifier of about 6 µS holds vcm, and with it every stage output and series-capacitor node, at vref plus its offset. The clock stops at the clock gate on the clk pin, and the code and cal_done are held. Every delay acts on the rising pd edge only.

When pd falls the sequence is:
1. The reference restarts within about 30 ns (31.3 ns worst, at slow, in the startup bench of the CI run at commit 57cac65, schematic).
2. The op-amps and CMFB settle with the reference, and the hold switches open.
3. Each series-capacitor node returns from vcm to its signal level with the time constant RT·C of its stage, 40 ns in stage 1, and the output settles to the held code's response with no new search.

The wake-up row asks for the output within 1% of its final value 500 ns after pd falls, for a 0.25 V differential DC input, with the final value read 0.55 to 0.75 µs after pd falls. The power bench runs it three ways. The whole macro calibrates and sleeps 30 µs with the clock stopped, and the sleep's largest held deviation sets a second sleep length. The whole macro then calibrates again and wakes from a first sleep of that length, so the wake starts from the worst held state that the long sleep showed, and the bench checks that it does. The equalizer alone with the code tied also wakes after a 20 ns sleep. After each whole-macro wake the bench reads code_0 to code_4 and cal_done again, and it fails if they differ from the readings before the sleep. No clock runs in either wake, so a code lost in the sleep cannot be rebuilt by a new search before that read.

The power-down current of the analog part is simulated with the clock running (power bench). The calibration logic's leakage is an estimate from the power report of the stock OpenROAD flow (Liberty leakage of the placed cells): 115 nW at the library's slow corner (1.08 V, 125 C) and 65 nW at its fast corner (1.32 V, −40 C), that is about 0.11 µA and 0.05 µA (leakage_slow_nw and leakage_fast_nw of the flow bench in the CI run at commit 57cac65). The Liberty files have no corner at 85 C, so this figure is not part of the simulated power-down current and adds to it.

The held common mode is allowed 20 mV from the active one, a limit derived from the wake-up row. A common-mode error on the series-capacitor nodes decays with RT·C after pd falls, which is 40 ns in stage 1. Mismatch converts a few percent of it into a differential error, and 10% of 20 mV is 2 mV, which stays inside the 1% band (2.5 mV) that the wake-up row uses for a 0.25 V input. A larger error would add its own decay to the wake-up time.

The power bench reads the held common mode from the pd edge itself, in steps of at most 0.5 ns for the first 30 ns. Settled, the held nodes meet the limit at every corner (held_dc_nominal below). Through the entry sequence they do not yet meet it, and held_cm and held_entry stand in signoff/pending. The table gives the sleeps that the power bench ran in the CI run at commit 5014358 (extracted op-amp and CMFB).

| Figure | tt | slow | fast |
|---|---|---|---|
| held_cm over the 30 µs sleep from the pd edge, worst node (mV) | 54.2 (out1) | 73.7 (out1) | 43.4 (out1) |
| held common mode of the series-capacitor nodes, worst (mV) | 17.3 | 21.6 | 18.4 |
| time of the worst deviation after pd (µs) | 0.056 | 0.006 | 0.098 |
| first sleep after calibration, ended there: held state at the wake (mV) | 53.8 | 74.4 | 43.2 |
| wake-up after that first sleep (ns) | 140.4 | 23.9 | 138.6 |
| wake-up after the 30 µs sleep (ns) | 200.8 | 207.9 | 193.3 |
| wake-up of the equalizer alone after a 20 ns sleep (ns) | 14.1 | 40.8 | 11.0 |
| power-down current with the clock running (µA) | 1.48 | 1.07 | 4.34 |

Wake-up meets its row after every sleep tried.

![Wake-up at tt after a 30 µs sleep](plots/wake.png)

## Characteristics

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs). Each figure is the worst at its corner over every code, stage and run that the bench prints, and the last figure column gives the worst of the mismatch samples and other runs with where it was taken. A figure in bold misses its limit and stands in signoff/pending. The view column gives what was simulated, derived by tools/datasheet.py from each bench's cell list (or the cells that a plain deck instantiates) and the layout keys of signoff/orceq.toml:
- extracted opamp, cmfb: the drawn op-amp and CMFB of stages 2 and 3 from their extraction, inside the schematic of everything else (estimated wire loads, no other layout);
- schematic: transistor netlists alone;
- model against extracted opamp, cmfb: the stage model compared with that view.

The rows are those of signoff/orceq.toml and its locked limits, and the table is written by tools/datasheet.py from the values of one sign-off run.

<!-- generated by tools/datasheet.py from the values of `signoff run signoff/orceq.toml` at commit 5014358; edit the generator, not the table -->
Figures from `signoff run signoff/orceq.toml` in the CI run at commit 5014358.

| Row | Condition | Limit | tt | slow | fast | Other runs, worst | View | Bench |
|---|---|---|---|---|---|---|---|---|
| eye_typical | inner PAM5 eye over 200 PRBS symbols after 100 m of CAT5, calibrated code, share of the mean level spacing | ≥ 30 % | 79.22 |  |  |  | extracted opamp, cmfb | eye |
| eye | inner PAM5 eye over 200 PRBS symbols after 100 m of CAT5, calibrated code, share of the mean level spacing | ≥ 30 % | 79.22 | 77.13 | 78.43 |  | extracted opamp, cmfb | eye |
| flatness | cable times equalizer, largest deviation from its mean, 1 to 62.5 MHz | ≤ 1.5 dB | 0.654 |  |  |  | extracted opamp, cmfb | response |
| boost_stage1 | stage 1 at its highest k code, loaded by stage 2 | ≥ 9 dB | 10.11 | 10.19 | 10.04 |  | extracted opamp, cmfb | response |
| boost_stage2 | stage 2 at its highest k code, loaded by stage 3 | ≥ 9 dB | 11.71 | 11.62 | 11.75 |  | extracted opamp, cmfb | response |
| boost_stage3 | stage 3 at its highest k code, loaded as at the ADC | ≥ 9 dB | 9.736 | 9.585 | 9.811 |  | extracted opamp, cmfb | response |
| phase_margin | differential loop of each stage at every k code | ≥ 45 deg | 55.2 | 55.09 | 57.25 |  | extracted opamp, cmfb | stability |
| cm_phase_margin | common-mode feedback loop of each stage | ≥ 45 deg | 46.92 | 48.47 | **44.84** |  | extracted opamp, cmfb | stability |
| wp1_stage1 | boost pole of stage 1 against its target, after calibration | -5 to 5 % | -1.056 | 1.128 | -0.443 |  | schematic | trim |
| wp1_stage2 | boost pole of stage 2 against its target, after calibration | -5 to 5 % | -1.013 | 1.262 | -0.223 |  | schematic | trim |
| wp1_stage3 | boost pole of stage 3 against its target, after calibration | -5 to 5 % | -1.206 | 1.147 | 0.342 |  | schematic | trim |
| wp1_mismatch_stage1 | stage 1 boost pole after calibration, fixed-seed mismatch | -5 to 5 % |  |  |  | 1.505 (tt sample 1) | schematic | trim |
| wp1_mismatch_stage2 | stage 2 boost pole after calibration, fixed-seed mismatch | -5 to 5 % |  |  |  | 1.763 (tt sample 7) | schematic | trim |
| wp1_mismatch_stage3 | stage 3 boost pole after calibration, fixed-seed mismatch | -5 to 5 % |  |  |  | -1.872 (tt sample 9) | schematic | trim |
| wake_up | power-down release to within 1% of the final output, 0.25 V differential DC input, code held | ≤ 500 ns | 200.8 | 207.9 | 193.3 |  | extracted opamp, cmfb | power |
| power_down_current | supply current in power-down with the clock running | ≤ 5 uA | 1.484 | 1.067 | 4.342 |  | extracted opamp, cmfb | power |
| active_power | whole macro after calibration | ≤ 20 mW | 7.844 |  |  |  | extracted opamp, cmfb | power |
| bias_startup | self-biased reference within 2% of its final current after a slow supply ramp and after power-down release | ≤ 300 ns | 18.79 | 31.15 | 13.6 |  | schematic | startup |
| model_agreement | Verilog-A model against transistors, three-stage gain at 62.5 MHz | ≤ 1 dB | 0.186 | 0.135 | 0.216 |  | model against extracted opamp, cmfb | model |
| hd3 (stretch) | 0.5 Vppd sine at 10 MHz at the input | ≤ -45 dBc | -57.89 | -48.84 | -62.37 |  | extracted opamp, cmfb | linearity |
| logic_bench | self-checking SAR bench around the replica model | ≤ 0 | 0 |  |  |  | RTL and gate level | logic |
| logic_reset | outputs that are unknown after reset | ≤ 0 | 0 |  |  |  | RTL and gate level | logic |
| flow_violations | routing and DRC violations after the stock OpenROAD flow | ≤ 0 | 0 |  |  |  | routed logic | flow |
| setup_slack_slow | worst setup slack at the kit's slow corner with a 5% derate | ≥ 0 ns | 2.806 |  |  |  | routed logic | flow |
| hold_slack_slow | worst hold slack at the kit's slow corner with a 5% derate | ≥ 0 ns | 0.419 |  |  |  | routed logic | flow |
| setup_slack_fast | worst setup slack at the kit's fast corner with a 5% derate | ≥ 0 ns | 3.306 |  |  |  | routed logic | flow |
| hold_slack_fast | worst hold slack at the kit's fast corner with a 5% derate | ≥ 0 ns | 0.177 |  |  |  | routed logic | flow |
| held_cm | held against active common mode of the stage outputs and series-capacitor nodes, largest deviation from the pd edge to the end of a 30 us sleep, 0.5 ns steps for the first 30 ns | ≤ 20 mV | **54.17** | **73.67** | **43.44** |  | extracted opamp, cmfb | power |
| held_entry | held against active common mode of the stage outputs and series-capacitor nodes over the entry sequence, the first 1.5 us from the pd edge, in steps of at most 0.5 ns for the first 30 ns, 2 ns to 200 ns and 5 ns after | ≤ 20 mV | **54.17** | **73.67** | **43.44** |  | extracted opamp, cmfb | power |
| held_dc | settled held against active common mode of every stage output and series-capacitor node, DC operating points with the codes tied, fixed-seed mismatch | ≤ 20 mV |  |  |  | 18.44 (tt sample 5) | extracted opamp, cmfb | holdcm |
| held_dc_nominal | settled held against active common mode, DC operating points with the codes tied | ≤ 20 mV | 8.083 | 2.294 | 12.52 |  | extracted opamp, cmfb | holdcm |
| working_tails | Vds of every op-amp and CMFB tail in the active operating point | ≥ 100 mV | 213.3 | 156.6 | 294.3 |  | extracted opamp, cmfb | holdcm |
| stage1_current | stage-1 supply current in the active operating point, 0.49 to 1.06 mA as designed | 0.3 to 1.5 mA | 0.69 | 0.4956 | 1.069 |  | extracted opamp, cmfb | holdcm |
| stage2_current | stage-2 supply current in the active operating point, 2.0 to 4.3 mA as designed | 1.2 to 6 mA | 2.766 | 1.989 | 4.278 |  | extracted opamp, cmfb | holdcm |
| stage3_current | stage-3 supply current in the active operating point, 2.0 to 4.3 mA as designed | 1.2 to 6 mA | 2.766 | 1.989 | 4.278 |  | extracted opamp, cmfb | holdcm |
| trim_code | calibrated capacitor code off both ends of the 5-bit range | 1 to 30 | 12 | 4 | 21 |  | schematic | trim |
| trim_code_mismatch | calibrated capacitor code off both ends of its range, fixed-seed mismatch | 1 to 30 |  |  |  | 11 (tt sample 1) | schematic | trim |
| trim_code_rc_spread | calibrated code with rppd's sheet resistance scaled by 0.7 and 1.3 (SIGNOFF_RCSCALE in the trim bench) | 1 to 30 |  |  |  | 29 (tt rcscale=0.7) | schematic | trim |
| wp1_rc_spread_stage1 | stage 1 boost pole after calibration, every k code, rppd's sheet resistance scaled by 0.7 and 1.3 | -5 to 5 |  |  |  | 0.4 (tt rcscale=0.7) | schematic | trim |
| wp1_rc_spread_stage2 | stage 2 boost pole after calibration, every k code, rppd's sheet resistance scaled by 0.7 and 1.3 | -5 to 5 |  |  |  | 0.654 (tt rcscale=0.7) | schematic | trim |
| wp1_rc_spread_stage3 | stage 3 boost pole after calibration, every k code, rppd's sheet resistance scaled by 0.7 and 1.3 | -5 to 5 |  |  |  | 1.166 (tt rcscale=0.7) | schematic | trim |
| wp1_drift_stage1 | stage 1 boost pole at every k code, calibrated at one end of 0 to 85 C and read at the other with the code held | -5 to 5 |  |  |  | -2.388 (tt temp=0) | schematic | trim_drift |
| wp1_drift_stage2 | stage 2 boost pole at every k code, calibrated at one end of 0 to 85 C and read at the other with the code held | -5 to 5 |  |  |  | -2.229 (tt temp=0) | schematic | trim_drift |
| wp1_drift_stage3 | stage 3 boost pole at every k code, calibrated at one end of 0 to 85 C and read at the other with the code held | -5 to 5 |  |  |  | -2.457 (tt temp=0) | schematic | trim_drift |
| reset_pd_done_in_pd | cal_done anywhere from rst_n released with pd high until pd falls 300 ns later, clock running | ≤ 0 | 0 | 0 | 0 |  | schematic | reset_pd |
| reset_pd_done | cal_done at the end of the search that starts 40 clocks after pd falls, rst_n released under pd | ≥ 1 | 1 | 1 | 1 |  | schematic | reset_pd |
| reset_pd_code | code after a reset released under pd against the code of a power-on calibration at the same corner | ≤ 1 LSB | 0 | 0 | 0 |  | schematic | reset_pd |
| closed_loop_pole | closed-loop pole wt/NG over 2*wp1 of each stage (4, 90, 120 MHz) at every k code, capacitor codes 16, 0 and 31 | ≥ 1 ratio | 1.397 | 1.085 | 1.919 |  | extracted opamp, cmfb | stability |
| follower_phase_margin | vcm follower's two-stage Miller loop opened at its feedback gate by double injection, loaded by the equalizer's CMFB references, hold switches and the stage-1 input termination | ≥ 45 deg | 50.66 | 55.4 | 48.76 |  | extracted opamp, cmfb | follower |
| opamp_gbw | size-1 op-amp, |A|*f at 200 MHz in the stage-2 and stage-3 networks with their loads, k code 0, capacitor code 16 | ≥ 2 GHz | 2.846 | 2.203 | 3.922 |  | extracted opamp, cmfb | opamp_ol |
| opamp_dc_gain | open-loop DC gain of each stage's op-amp with the stage's network and load | ≥ 30 dB | 42.95 | 46.33 | 41.22 |  | extracted opamp, cmfb | opamp_ol |
| opamp_input_capacitance | each stage's op-amp input capacitance per side at 500 MHz, loop closed | 0 to 50 fF | 46.96 | 44.55 | **50.51** |  | extracted opamp, cmfb | opamp_ol |
| tail_saturation | Vds - Vdsat of the op-amp and CMFB tails of every stage | ≥ 0 mV | 57.47 | 23.25 | 92.54 |  | extracted opamp, cmfb | opamp_ol |
| comparator_offset | input offset magnitude with the calibrator's unequal input loads, mid-point of rising and falling 0.1 mV staircases | ≤ 2 mV | 0.4 | 0.3 | 0.55 |  | schematic | comparator |
<!-- end of generated table -->

The drawn block has its own configuration, signoff/orceq_opamp.toml: DRC clean and LVS matched for opamp and cmfb, and the stage-2 and stage-3 networks closed around the extraction at every k code and capacitor codes 0, 16 and 31 (worst loop margin 57.0° at tt, 57.1° at slow and 59.0° at fast, in the CI run at commit 57cac65).

The input capacitance of the extracted op-amp is above its 50 fF budget (44 to 47 fF on the schematic), because the drawn cell's input wiring adds 8 to 14 fF a side. Cf of stages 2 and 3 is 62 fF to match it. That row stands in signoff/pending.

## Curves

Each stage at every k code, loaded by the next stage, with the calibrated code at tt:

![Each stage at every k code](plots/kcodes.png)

Cable, equalizer and both together at the 100 m codes (2, 7 and 2) at tt:

![Cable and equalizer at the 100 m codes](plots/response.png)

Eye at tt after 100 m of CAT5, 200 symbols:

![Eye at tt after 100 m of CAT5](plots/eye.png)

Capacitor code through the power-on search at tt:

![Calibration search](plots/calibration.png)

The plots are drawn by tools/plots.py from the run folders of the response, eye and power benches at tt in the CI run at commit 57cac65, all with the extracted op-amp and CMFB.

## Model view

The stage model (model/orceq_stage.va, compiled by OpenVAF) carries each stage's network, its three shunt branches as the banks draw them and a two-pole op-amp. Each instance takes the capacitor code and its stage's k code, and one card a stage serves every code. The model bench extracts the cards at each corner from block simulations and compares three model stages with the transistor equalizer at capacitor codes 0, the calibrated code and 31 by k codes 0, 2 and 7. The model_agreement row above judges the gain at 62.5 MHz at each of those nine points. The largest phase difference from 1 MHz to 62.5 MHz is 1.59° (model bench at commits bce511b and bebeb03). doc/notes/model.md describes the extraction.

Two make targets run the model outside CI on those cards. Their figures are from the model, run at commit f70fcce (doc/notes/model_runs.md).

| Figure | tt | slow | fast |
|---|---|---|---|
| Calibrated capacitor code | 12 | 4 | 21 |
| Inner eye, 2,000 PRBS symbols of their own seed (`make model-eye`) | 73.2% | 71.6% | 74.6% |
| Inner eye, the eye bench's 200 symbols | 79.7% | 77.3% | 81.2% |
| Transistor eye bench, the same 200 symbols (CI run at commit 57cac65, extracted) | 81.1% | 78.9% | 80.1% |
| wp1 error at the calibrated code, k codes 1 to 7, stage 1 / 2 / 3 (`make model-sweep`) | −1.2 / −1.1 / −1.6% | +0.2 / +1.0 / +0.5% | −0.3 / −0.2 / −0.5% |
| Worst k error against 1 + n·(Ra‖Rb)/RT, stage 1 / 2 / 3 | −0.09 / +0.08 / +0.17% | −1.00 / −0.33 / −0.23% | +0.23 / +0.16 / +0.29% |
| wp1 of stage 2 at capacitor codes 0 and 31 | 123.1, 62.1 MHz | 102.4, 51.6 MHz | 149.5, 75.6 MHz |

On the same 200 symbols the model reads 1.4 and 1.6 points below the transistors at tt and slow and 1.1 points above them at fast. The 2,000-symbol eye is lower than the 200-symbol one on the model as well, because the longer sequence holds worse symbol patterns.

![Model eye at tt, 2,000 symbols](plots/model_eye.png)

![Model code sweep: wp1 against capacitor code and k against k code](plots/model_sweep.png)

The two model plots are drawn by benches/model_eye.py and benches/model_sweep.py (through tools/plots.py) in that run and copied from build/model.

## Layout

The op-amp and CMFB of stages 2 and 3 are drawn by layout/draw.py from the kit's PCells (`make layout`, into build/layout). Each is its own cell with no parameters, so the common-mode loop can still be opened between them. The input pairs are common-centroid with dummies, the mirrors and the CMFB pair are interdigitated, and the Miller capacitors and nulling resistors sit symmetric about the centre line.

| Cell | Size | Devices (schematic) |
|---|---|---|
| opamp | 179.5 × 52.7 µm | 26 |
| cmfb | 101.7 × 39.7 µm | 14 |

![Drawn op-amp and CMFB](plots/layout.png)

The layout plot is drawn by layout/plot.py (`make layout-plot`).
