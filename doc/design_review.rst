Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and again after the first netlists landed. Each row below is a case that they worked through and showed failing, with its fix and the test or run that covers it. "Pending" means that the run is not built yet and stands in signoff/pending. Figures in the failing cases come from the reviewers' reading and hand analysis of the plan; figures in the fixes come from runs on the schematic (transistor netlists with estimated wire loads, no layout).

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
     - model bench (pending)
   * - R6
     - .ac solves its own operating point and restarts the logic, so .ac after calibration runs at the logic's time-zero code.
     - blocks wp1 and flatness
     - Run the calibration transient, read the code, then run .ac with the code tied through kit cells.
     - trim and response benches print both codes
   * - R7
     - The search truncates, and the budget summed past ±5%.
     - degrades wp1
     - Threshold shifted by half a step so the search rounds, replica target 1/(2π·20 MHz).
     - logic bench; trim bench with mismatch
   * - R8
     - A buffer on clk toggles in power-down and draws 1.3 to 3.8 µA at fast.
     - blocks power-down current
     - A kit NAND2 is the first cell on clk, disabled in power-down and after calibration; bridges drive at the corner's vdd.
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
     - linearity bench (pending)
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
     - DC gain at least 30 dB with the stage load, bandwidth read as |A|·f at 200 MHz, a nulling resistor in rppd, per-stage sizes.
     - op-amp bench and stability bench at every corner
