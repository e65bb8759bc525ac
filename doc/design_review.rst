Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again after the first netlists landed. Each row below is a case that they worked through and showed failing, with its fix and the test or run that covers it. "Pending" means that the run is not built yet and stands in signoff/pending. Figures in the failing cases come from the reviewers' reading and hand analysis of the plan, or from their own runs on copies of the netlists. Figures in the fixes of R1 to R27 come from runs on the schematic (transistor netlists with estimated wire loads, no layout); from R28 on they come from `signoff run signoff/orceq.toml --only spec` at commit 99feea4, with the drawn op-amp and CMFB simulated from their extraction, unless the row says otherwise. R38 to R54 come from the review of the landing with the op-amp and CMFB drawn (CI run at commit 57cac65), whose reviewers checked each finding with runs of their own on copies. A row whose fix reads "Not built yet" is open, and its test or run stands in signoff/pending under the key named in its last column.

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
   * - R38
     - At pd the output PMOS shut in under 0.5 ns while the sinks conduct for about 3 ns, so at fast the outputs fall from 784 mV to 380 to 480 mV within 2 ns, and the hold gates, closing on the same edge, spread the deficit over vcm and the reference.
     - fails held_cm, disturbs the reference in every sleep
     - Entry is in two steps on the rising pd edge only. On pd the output sinks fade under the common-mode loop, which keeps the output PMOS equal to them. Each op-amp raises pdl when a copy of its sinks carries under about 1% of a copy of its bias diode, and pdl shuts the output PMOS, clamps the sinks, closes the stage's holds and opens the supply switches. The follower's supplies open before its gates, 0.4 to 0.8 µs after pd. The kick at the pd edge fell from 77 to 13 mV at fast on a probe deck, but the follower's hand-over and the clamp at slow still miss (doc/notes/powerdown.md, commit 0567cbd).
     - open: power bench with held_cm from the pd edge and held_entry judged, both unmet (signoff/pending, orceq:spec:held_cm, orceq:spec:held_entry, review_R38)
   * - R39
     - Bottom plates of disabled k branches and off segments keep the voltage that the supply ramp gave them and drain the held nodes through their off switches for the whole sleep, about 10 mV/µs at fast.
     - fails held_cm even after R38
     - Every segment and branch switch is on from reset until the first search starts (the calibrator's init output, en = k or init, segment = code bit and k, or init). At fast every plate is within 0.52 mV of vss at the end of the wait, against up to 892 mV before, and stage 3's disabled plates stay within 4.3 mV after cal_done. Stage 1's T node is still settling when init falls, so its disabled plates end 129 mV above vss (probe deck of the whole macro at commit 75cb37f, in the calibration notes). The power bench at fast no longer shows the held nodes falling through the sleep, and its held_cm of 46.8 mV comes from the entry kick of R38.
     - open: stage 1's plates, then the power bench and held_dc (signoff/pending, review_R39)
   * - R40
     - The sleeping nodes are tied to vref while the active common mode is vref plus the follower's and the CMFB's offsets, and the CMFB is one pair whose split follows the loads' demand.
     - fails held_dc and the ss, 1.08 V, 85 C crossing
     - The CMFB has a mirror-loaded error amplifier that integrates into the cmc current, beside a fast pair, and the cmc diode sits in the op-amp with its loads at L = 0.26 µm, common-centroid (doc/notes/opamp.md). Stage offsets over 30 samples went from −19.8..+31.2 to −6.8..+3.7 mV on the schematic. The held nodes are driven by an always-on sleeping amplifier of about 6 µS from vref, whose offset is not the follower's by construction (+6.7 mV against −3.3 mV at fast), so held_dc is 13.5 mV nominal and 20.4 mV in sample 8 at fast (holdcm, commit 0567cbd; the tt samples reach 15.9 mV).
     - open: holdcm bench with 10 samples and the crossing run (signoff/pending, held_dc_fast_samples, crossing_held_dc, review_R40)
   * - R41
     - The drawn op-amp is asymmetric where the extraction sees it, and its input route is the longest in the channel (59.0 fF of input capacitance at fast against 50 fF).
     - fails opamp_input_capacitance
     - Tracks ordered by row and by pair with x1p and x1n side by side at the centre, straps on the channel side (the input pair's led round its ends), both Miller sections at the centre, the input pair with its dummies on one diffusion, and layout/parasitics.py printing the p and n wiring side by side. Input wiring fell from 9.7 and 8.6 fF to 1.9 and 1.5 fF, and the input capacitance at fast from 59.0 to 50.5 fF (CI run at commit 5014358), still 0.5 fF over; the rest is the kit device's own gate coupling (doc/notes/opamp.md).
     - opamp_ol bench on the extraction (50.51 fF, open in signoff/pending, orceq:spec:opamp_input_capacitance and review_R41); loop row 54.9° worst (orceq_opamp configuration, SIGNOFF PASS in the same CI run)
   * - R42
     - The comparator decides 6.5 to 6.9 ns after the strobe's clock edge at ss and 1.08 V, and the logic samples cmp at the next edge, which leaves 0.08 ns at 0 C and about −0.3 ns at 85 C.
     - no margin in the calibration's timing loop at slow
     - Not built yet. cmp is sampled one clock after the strobe, constrained as a two-cycle path with the measured decision time, and the transistor calibration prints the decision-to-sample margin at every corner.
     - open: trim and reset_pd benches print the margin; flow slack (signoff/pending, review_R42)
   * - R43
     - The logic bench's replica model never requires a discharge before a charge, so a cal_sar.sv that never discharges the replica between trials passes 1,382 runs.
     - the logic bench passes a wrong sequence
     - Not built yet. The replica model carries its voltage, its comparator answers at the measured slow decision time, and the mutant becomes a planted logic fault.
     - open: logic bench and a [[fault]] entry (signoff/pending, review_R43)
   * - R44
     - Every transistor run executes the RTL through d_cosim, while the routed netlist is simulated only in Icarus, and the strobe leaves 0.20 ns after sar_clk in the former and 0.835 ns in the latter.
     - the signed-off logic is not the one simulated with the analog
     - Not built yet. The benches that calibrate on transistors run the routed gate-level netlist with the corner's SDF through d_cosim.
     - open: trim, reset_pd and power benches on the routed netlist (signoff/pending, review_R44)
   * - R45
     - The datasheet's view column was a hand-kept table, and reset_pd was printed "extracted" although its bench lists bias, capbank and comparator only.
     - a figure says the wrong view
     - tools/datasheet.py derives each bench's view from its cell list, or from the cells that a plain deck instantiates, and the layout keys of signoff/orceq.toml. reset_pd now reads "schematic".
     - tests/test_datasheet.py (a small project, the project's own configuration, a bench with no cells and a cell outside the library); the generated tables
   * - R46
     - Every eye test had four equal openings, so replacing the smallest opening by the largest passed every test.
     - the main function's worst pick unguarded
     - Cases with one compressed outer level, top and then bottom, assert the eye and worst_opening, and a waveform whose opening depends on the phase asserts the best phase.
     - pytest (eye cases)
   * - R47
     - The only evidence that a circuit fault moves a model figure was a stale note that named no run.
     - the specification's fault requirement unshown
     - The stage-3 capacitor fault was rerun through the trim and model benches, and doc/notes/faults.md names those runs and the model figures that move: the stage-3 capacitor units of the fit grow by 86% and the gain at 62.5 MHz with k code 7 by 0.9 to 3.1 dB, while the model still agrees within 0.43 dB. At tt the faulted model bench stops at its code-31 deck on a singular-matrix warning.
     - trim and model benches at tt, slow and fast on a copy of commit 1c3ad0b with tests/faults/stage3_unit_capacitor_of_stage2.patch applied (`signoff sim`, extracted op-amp and CMFB)
   * - R48
     - The power bench read the code before the sleep only, and a 0.25 V DC input has unit gain at every capacitor code, so a path that cleared the code in sleep passed every row.
     - the block's reason to exist unchecked on transistors
     - Both whole-macro decks of the power bench read code_0 to code_4 and cal_done at 1.2 µs and again 0.75 µs after pd falls, and the bench fails if any reading is not a clear logic level or if they differ. No clock runs in the wake, so a code lost in the sleep cannot be rebuilt by a new search before the second reading.
     - power bench (code_before_full, code_after_full, code_before_worst, code_after_worst; code 12 both times at tt, `signoff sim` at commit f13a278)
   * - R49
     - The wake after the worst sleep ran the equalizer alone after a 20 ns first sleep, so it did not start from the worst held state of the first sleep after calibration.
     - wake_up claimed coverage that it lacked
     - A second whole-macro deck calibrates again and wakes from a first sleep of the length at which the 30 µs sleep's held deviation is largest, saving the held nodes, and the bench fails unless the held deviation at that wake is within 10% (or 1 mV) of the long sleep's worst. The 20 ns wake of the equalizer alone stays.
     - power bench (held_wake_worst_mv 11.47 mV against 11.46 mV and wake_worst_ns 178.2 ns at tt, `signoff sim` at commit f13a278)
   * - R50
     - The sign-off took 259 CPU-minutes, which a 2-core machine cannot finish inside CI's 120 minutes.
     - nothing would land
     - Each long transient keeps what it measures with fewer points (windows, time steps and tolerances chosen per bench, the eye still 200 symbols), and every bench keeps its corners and samples. The clock of the whole-macro transients runs only while the calibrator or the power-down current reading needs it, and the calibration transient stops five clocks after cal_done. doc/notes/runtime.md gives each change with its figures before and after and the share of each bench.
     - `time bash .ci/run` in a fresh clone (96.9 CPU-minutes and 15.9 minutes of wall time on 8 cores at commit 7d61ba9); single-bench runs in doc/notes/runtime.md
   * - R51
     - The kit's latch-based clock gate on clk draws 1.78 µA at fast with the clock running and the enable low, which with the 3.41 µA of the landed macro passes the 5 µA limit.
     - would fail power_down_current
     - No change: the NAND2 stays the only cell on clk, and the runts that it can make are checked instead (R54).
     - power bench at fast (power_down_current, 3.41 µA in the CI run at commit 57cac65)
   * - R52
     - A held sample of the follower's output droops through a real sleep (about 230 mV in 1 ms at fast), and driving the held nodes from it directly drifts 84 mV within the bench's sleep.
     - the row would pass while a real sleep fails
     - The sleeping drive is continuous, 5.9 to 6.5 µS from slow to fast, and draws about 0.5 µA at fast. Every entry delay acts on the rising pd edge only, and wake-up starts at once.
     - power_down_current met; held_cm and held_dc open (signoff/pending, review_R52)
   * - R53
     - The last decision, the next trial and cal_done fall on one edge, so pd rising within its setup window can finish with code[0] one LSB high.
     - reopens R14 at one LSB
     - Not built yet. The decision and the next bit are written in one assignment and cal_done is set one edge after the last decision; pd is swept across both edges.
     - open: logic bench at gate level (signoff/pending, review_R53)
   * - R54
     - Icarus performs no timing checks, so the runts of R44 and the window of R53 would never show.
     - timing hazards unseen
     - Not built yet. The logic bench checks every sar_clk pulse against the Liberty minimum width, and OpenSTA checks minimum pulse width, recovery and removal on the routed netlist.
     - open: logic bench and the flow's STA (signoff/pending, review_R54)
