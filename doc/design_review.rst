Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again after the first netlists landed. Each row below is a case that they worked through and showed failing, with its fix and the test or run that covers it. "Pending" means that the run is not built yet and stands in signoff/pending. Figures in the failing cases come from the reviewers' reading and hand analysis of the plan, or from their own runs on copies of the netlists. Figures in the fixes of R1 to R27 come from runs on the schematic (transistor netlists with estimated wire loads, no layout); from R28 on they come from `signoff run signoff/orceq.toml --only spec` at commit 99feea4, with the drawn op-amp and CMFB simulated from their extraction, unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 34 12 28 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the noise gain written as 1 + k, the op-amp budget was too low. The exact noise gain is 2 + (2 - Δ)(k - 1)/(1 - Δ), which needs about 1.9 GHz at the top codes of stages 2 and 3.
     - blocks stability
     - Budget the closed-loop pole wt/NG against 2·wp1 with the exact noise gain, op-amp at least 2.0 GHz at slow with the stage load.
     - stability bench (prints wt/NG and 2·wp1 at every code and corner)
   * - R2
     - A pole fit of the stage response reads wp1 8 to 60% off in stages 2 and 3, because the op-amp pole pairs with wp1.
     - blocks wp1 rows
     - Read wp1 as the 45° point of the enabled shunt branch's admittance, with k times the stage zero printed beside it.
     - trim bench; pytest cases of the pole measurement
   * - R3
     - Codes chosen from an ideal shelf miss flatness by ±2 dB.
     - blocks flatness
     - Fit the codes with the real stage transfer, including Cf, and confirm them on transistors.
     - response bench
   * - R4
     - The summing-node pole (R_I||(Ra + Rb) with Cin) sits near crossover, so code 0 of stages 2 and 3 has 14 to 28° of margin.
     - blocks phase margin
     - Lead capacitor Cf in every stage, op-amp own margin at least 60° at noise gain 2, Cin at most 50 fF.
     - stability bench at every code
   * - R5
     - A model without Cf misses the three-stage gain at 62.5 MHz by 1.5 to 3.8 dB.
     - blocks model agreement
     - The model carries Cf.
     - model bench (model_agreement row at every corner)
   * - R6
     - .ac solves its own operating point and restarts the logic, so .ac after calibration runs at the logic's time-zero code.
     - blocks wp1 and flatness
     - Run the calibration transient, read the code, then run .ac with the code tied through kit cells.
     - the trim bench stops if its .ac deck reads back another code than the calibration gave, and the response bench prints both (code_calibrated, code_used)
   * - R7
     - The search truncates, and the budget summed past ±5%.
     - degrades wp1
     - Threshold shifted by half a step so the search rounds, replica target 1/(2π·20 MHz).
     - logic bench; trim bench with mismatch
   * - R8
     - A buffer on clk toggles in power-down and draws 1.3 to 3.8 µA at fast.
     - blocks power-down current
     - A kit NAND2 is the first cell on clk, enabled through a NOR2 of pd and cal_done and followed by an inverter, so the clock stops in power-down and after calibration; bridges drive at the corner's vdd.
     - power bench at fast
   * - R9, R16
     - vcm of 0.62·vdd, and the first generator's 0.697 V at slow, leave the input pair's tail about 0.1 V.
     - degrades wt at slow
     - vcm from an NMOS Vgs replica with body effect plus the tail's Vdsat.
     - op-amp bench at slow (tail Vds), start-up bench (vcm), stability bench
   * - R10
     - Calibration could run with the reference off (reset under pd, a pd pulse mid-search, a short wait).
     - blocks wp1 and eye in those sequences
     - pd returns an unfinished search to its wait, the wait is 40 clocks with rst_n high and pd low, a finished code is kept.
     - logic bench cases
   * - R11
     - The wake-up estimate used the wrong time constant.
     - plan was pessimistic
     - Corrected in the plan.
     - power bench (wake-up)
   * - R12
     - At 0.5 Vppd and 10 MHz the output swings beyond the slow linear range.
     - stretch row only
     - Output linear range budgeted at ±0.3 V at typical.
     - linearity bench (stretch row hd3 at every corner)
   * - R13
     - A divider of vdd holding the sleeping nodes misses the active common mode by 0.15 V at 1.32 V, and drifts over microseconds that a short simulated sleep hides.
     - degrades wake-up
     - The Vgs-based generator stays on in power-down; the wake-up run starts from settled sleep voltages; a row compares held and active common mode.
     - power bench: held against active common mode after a 30 µs sleep at every corner (project row held_cm)
   * - R14
     - pd rising at the edge that sets cal_done can leave a runt clear on the code while cal_done still rises.
     - blocks wp1 and eye in that sequence
     - pd clears only the sequencer; the code changes on clock edges; cal_done is set one clock after the last bit and cleared only by rst_n.
     - logic bench (pd swept across that edge)
   * - R15
     - Trimmed at 0 C and warmed to 85 C with the code held, rppd drifts by 1.55% and wp1 can end about 6% low.
     - blocks wp1 in use
     - Planned, not built yet: a series rhigh of about 9% in every RT unit and in the replica resistor to cancel the first-order coefficient, with a drift share of ±0.5% in the budget.
     - trim bench calibrating at one end of 0 to 85 C and measuring at the other (not built; in signoff/pending)
   * - R17
     - The comparator's small input pair gives 3.6 mV of offset sigma, and its output falls back at every precharge.
     - degrades wp1
     - Larger input devices, and a latch that holds each decision until the next strobe.
     - comparator bench; trim bench with mismatch
   * - R18
     - The top exposed the logic's ports, so an instance of the macro alone never calibrated.
     - degrades integration
     - The logic sits inside the top, whose ports are the table of the README.
     - eye and power benches instantiate the top with those ports only
   * - R19
     - rst_n low with pd high left the code unknown.
     - blocks logic reset
     - rst_n clears sequencer, code and cal_done asynchronously.
     - logic reset test
   * - R20
     - With the clock running, a pd pulse after cal_done started a new search.
     - blocks logic bench
     - The sequencer leaves its wait only while rst_n is high, pd low and cal_done low.
     - logic bench
   * - R21
     - Leakage of the off output devices into the held nodes moves the held common mode by 55 mV to 0.2 V at fast.
     - degrades wake-up at fast
     - Head and foot switches under the op-amp output devices, joined in power-down, and under the vcm follower; net leakage into the held nodes is 3 nA at fast.
     - power bench at fast (held common mode); .op of the reference and equalizer with pd high at each corner
   * - R22
     - A settled sleep cannot start from a pd-high operating point, and a long sleep with the clock running costs minutes.
     - strains CI time
     - Sleep with clk held static, restart clk before pd falls, read the power-down current over a short window with clk running.
     - power bench
   * - R23 to R27
     - The op-amp budget as first written was unreachable (DC gain 50 dB), its bandwidth undefined, and stage 3 over its current.
     - blocks the op-amp budget
     - DC gain at least 30 dB with the stage load, bandwidth read as \|A\|·f at 200 MHz, a nulling resistor in rppd, per-stage sizes.
     - op-amp bench and stability bench at every corner
   * - R28
     - A disabled k branch is not off: its floating bottom plate keeps about 12% of the unit capacitor per weight in series with its RT on the T node (stage 3 at tt, 0.485 pF with every branch off), a second pole near 9·wp1 that no row saw.
     - degrades the response at low k codes and the model
     - Every capacitor of the bank has its own switch, a segment's gate is its code bit ANDed with the branch enable (the gates shared by both halves of a stage), and the switches take 2% of RT. p fell from 11.7% to 4.3% in stage 3 at tt, and Cd at k code 1 from 0.40 to 0.14 pF. wp1 is read from the enabled branches alone at every k code 1 to 7, never from a one-RC fit of the whole admittance.
     - trim bench at every k code with Cd and its pole printed; pytest cases of the fitting code (a two-branch admittance, garbled inputs); wp1 rows met, worst −1.2 to +1.3%
   * - R29, R36
     - The size parameter scaled each finger's width, so the stage-1 mirrors no longer matched their diode (the held-CM miss at slow), and an extracted cell takes no parameter.
     - blocks held_cm and the drawn cells
     - Four cells without parameters: opamp and cmfb (size 1, finger counts in unit fingers of the bias diode) and opamp_q and cmfb_q (hand-sized at a quarter, every mirror on its own diode's finger). Stage cells stage and stage_q. Op-amp and CMFB drawn as two cells.
     - holdcm bench prints each stage's output CM offset at every corner (−4.9 to +10.1 mV); every bench runs with the layout keys set
   * - R30
     - The CMFB tail in triode at slow, its pair at gm/ID 11 on a vcm made for the input pair, and a systematic output CM offset.
     - degrades held_cm and the CM loop
     - CMFB pair at the input pair's current density (24 µm by 0.19 µm in the full cell, 4.6 µm² a device), half-tail balanced against the loads' demand at 10.5 bias units, cross-coupled pair at the output devices' length so its current tracks theirs.
     - op-amp bench row tail_saturation (Vds − Vdsat ≥ 0, 22 mV worst at slow); holdcm rows working_tails and stage currents
   * - R31
     - The held common mode was read at one instant of one sleep without mismatch; at fast it wanders through the sleep, and the CMFB and follower pairs were small.
     - a short sleep or a 2σ part fails held_cm
     - The held_cm row reads the largest deviation from 20 ns after pd rises to the end of a 30 µs sleep, and the wake-up is run again after a 20 ns sleep and after the sleep whose held state is worst. CMFB pair 4.6 µm², follower pair 4 µm². 12 µm x1 pull-ups shut the output devices before their head charge reaches the outputs (power bench at tt: 24 to 31 mV in the first 2 µs before, 11.3 mV at most after, at commit 7dc9576). A DC bench with the codes tied gives the settled end with 10 mismatch samples. Not met: 26.0 and 74.8 mV at slow and fast through the sleep, and 23.1 mV in one mismatch sample at tt; a low-impedance vcm drive in sleep is the next step.
     - power bench (held_cm, wake_up); holdcm bench (held_dc with samples = 10, held_dc_nominal); both misses in signoff/pending
   * - R32
     - The logic bench models the clock gate as a bare NAND.
     - logic rows pass on a gate the macro does not have
     - The bench builds the calibrator's gate (NOR2, NAND2, inverter) from the kit's cell models with SDF delays, accepts a start 40 or 41 clocks after a release, and sweeps pd release in 101 steps across the clock-high phase. Both clears are made in always_comb, so every output is known under pd from time zero (main's RTL gave 11 unknown outputs on the new bench). cal_done has its own output delay for the gate's enable path. 0 failures and 0 unknown outputs in RTL and at slow and fast gate level, flow 0 violations (logic and flow benches, `signoff sim` at commit b719daf).
     - logic and flow benches
   * - R33
     - The model agreement is read only where the model was fitted, and the model takes no code.
     - model_agreement passes by construction
     - The model takes the capacitor code and k code as instance parameters, with each weight's bank as drawn. One set of unit values per stage and corner is fitted to every weight at codes 0 and 31 and disabled. The bench prints the gain error at 62.5 MHz and the phase error from 1 MHz at codes 0, calibrated and 31 by k codes 0, 2 and 7: 0.351 dB and 1.59° worst (model bench, `signoff sim` at commits bce511b and bebeb03, extracted op-amp and CMFB). A closed-form pytest fails on a model with C doubled.
     - model bench; tests/test_stagemodel_closed_form.py
   * - R34
     - Parts not built or not listed: the model's long eye and code sweep, a follower loop bench, reset under pd on transistors, rows for the op-amp and comparator benches.
     - parts of the plan not built
     - Follower loop bench (49.6° worst), reset_pd bench (code equal to a power-on calibration at every corner), op-amp rows (\|A\|·f ≥ 2.0 GHz, DC gain ≥ 30 dB, Cin ≤ 50 fF) and comparator offset row (≤ 2.0 mV). `make model-eye` runs a 2,000-symbol PRBS eye on the model at each corner with its own seed, and `make model-sweep` every capacitor code by every k code in each stage, printing wp1 and k against their targets (doc/notes/model_runs.md and the datasheet's model view).
     - follower, reset_pd, opamp_ol and comparator benches; make model-eye and model-sweep; signoff/pending (opamp_input_capacitance at 59.0 fF on the extraction)
   * - R35
     - The closed-loop pole budget wt/(1+k) ≥ 2·wp1 was printed but never judged, and stage 3 met it by 0.8% at ss, 85 C.
     - the specification's stability condition unguarded
     - Project row closed_loop_pole: (wt/NG)/(2·wp1) ≥ 1 at every stage and code, with NG read from the loaded network (the plan's formula printed beside it). The Miller capacitor was recut to 45 fF for 2.13 GHz at slow, and Cf of stages 2 and 3 raised to 62 fF for the extracted input capacitance.
     - stability bench; 1.06 worst at slow
   * - R37
     - The drawn block's row named one stage, and the stability bench retyped the networks with stale values.
     - stale values in a row
     - The stability, op-amp, holdcm and loop benches read every network from the equalizer netlist. The loop bench closes stages 2 and 3 around the extraction at every k code and capacitor codes 0, 16 and 31.
     - loop bench (orceq_opamp configuration, 57.0° worst at tt, run at commit 043552a); stability bench
