# Calibration logic notes

The calibration logic (rtl/cal_sar.sv) is checked by a self-checking bench in Icarus (rtl/cal_sar_tb.sv, run by rtl/run_logic.sh) and taken through the stock OpenROAD flow (flow/run.sh). You run them with `signoff sim signoff/orceq.toml logic` and `signoff sim signoff/orceq.toml flow`.

## Logic bench

The bench drives the logic through the calibrator's own clock gate, built from the kit's cell models as circuit/calibrator.spice wires it: a NOR2 of pd and cal_done enables a NAND2 on the clk pin, and an inverter after it gives the logic clock (rtl/clock_gate.v). The cell models carry zero delays in their specify blocks, so the three cells take their delays from an SDF that OpenSTA writes for rtl/clock_gate.v (flow/gate_sdf.tcl) at the typical library for the RTL run and at the slow and fast libraries for the gate-level runs. The logic clock follows the pin by 0.10 ns at typical, and pd reaches it through the gate in 0.26 ns at slow (delays of OpenSTA's SDF for the gate, run not recorded, written at 398f110). The gate-level runs simulate the flow's 6_final.v with the delays that OpenSTA writes from its SPEF.

A model of the replica and comparator answers each strobe with the decision that rounds to the nearest code. These are the cases:

| Case | What it does |
|---|---|
| reset_unknowns | rst_n low and pd high from time zero, cmp unknown, clock stopped; every output is sampled from time zero |
| reset_under_pd | rst_n released under pd, search after pd falls |
| spread_sweep | 221 RC spreads from −30% to +30%, release offsets across the period |
| code_boundaries | both sides of each of the 31 code boundaries |
| pd_mid_search | a pd pulse at every search clock, three offsets and two widths |
| pd_last_bit, pd_edge_sweep | pd close to the last bit and across the cal_done edge in 25 ps steps |
| pd_release_sweep | rst_n released under pd, then pd released in 101 steps of 44 ps from 200 ps before the pin rises to 200 ps after it falls |
| pd_after_done | pd pulses after cal_done, clock gated and running |
| reset_restart | rst_n during and after a search |

Every case with a pd pulse runs once through the gate and once with the gate held open, so the logic alone must keep a finished code with the clock running. A search may start 40 or 41 clocks after a release. When pd falls while the pin is high, the gate passes a rising edge at once, and the logic takes that edge or not by the race between its sequencer clear and its clock tree. The bench takes the clock of the first charge pulse as the start and judges every later charge, strobe and cal_done edge against it. The code-hold check is armed by the cal_done edge itself and disarmed only by rst_n, so any change of the code or of cal_done after a finished search fails, whatever the case. The bench prints failures, unknown_outputs and starts_after_41_clocks.

## Figures

These come from `signoff sim signoff/orceq.toml logic --out build/sim_logic` and `signoff sim signoff/orceq.toml flow --out build/sim_flow` at commit b719daf, which simulate the RTL and the flow's gate-level netlist with OpenSTA's delays and no transistors. The calibration deck of the whole macro runs this RTL through d_cosim, and `signoff sim signoff/orceq.toml trim --corner tt --samples 0` at the same commit still calibrates to code 12 on the schematic.

| Run | Searches | Failures | Unknown outputs | Starts after 41 clocks (in the release sweep) |
|---|---|---|---|---|
| RTL, gate at typical delays | 1,382 | 0 | 0 | 0 (0 of 101) |
| Gate level, slow | 1,382 | 0 | 0 | 9 (3 of 101) |
| Gate level, fast | 1,382 | 0 | 0 | 5 (2 of 101) |

The flow routed with no violation. With the 5% derate, setup slack is 2.836 ns at slow and 3.316 ns at fast, and hold slack 0.437 and 0.183 ns. The worst setup path at both corners is now cal_done against its own output delay (arrival 0.864 ns after the logic clock at slow).

## Bank switches held on after reset

cal_sar drives init, which holds every segment and branch switch of the stages on from reset until the first search starts (en = k or init, segment = code bit and k, or init, in kgates of circuit/kbank.spice). init is a register that rst_n sets asynchronously and that the clock edge starting the search clears. pd never sets it. A search that pd interrupts therefore restarts from its wait with init low, because every plate has already been grounded and a segment that a trial opened since then opened from vss. Only a new rst_n sets init again. In the flow's netlist init is the inverted output of a reset flip-flop through an output buffer, so it cannot glitch.

The bench checks that init is high in reset and until the first search, falls once, on the edge that starts that search (the 40th or 41st after the release), is low through every search and after cal_done, never rises while rst_n is high, and is never unknown. A gate-level netlist can take the start edge just after pd rises, as it can take the cal_done edge. init then falls on an edge that the bench did not count, which it accepts when pd rose less than half a period plus the settling time before that edge. Three planted variants of the RTL, tried on copies and not committed, each failed the RTL run: init set again by pd, init cleared one clock late, and init set again by cal_done.

With this change the slow netlist took the cal_done edge in pd_mid_search when pd rose 7.7 ns after edge 59, 0.3 ns ahead of the logic's edge 60, and the case failed with "cal_done set by pd". pd_last_bit already accepts a finished search when pd rises up to half a period plus the settling time before the cal_done edge, and the architecture allows either outcome at any pd instant as long as the code is complete. pd_mid_search now judges cal_done with that same window, and the code check that follows still requires the complete code.

`SIGNOFF_DIR=build/r39/logic bash rtl/run_logic.sh` at the working tree of commit 5e355df:

| Run | Searches | Failures | Unknown outputs | Starts after 41 clocks |
|---|---|---|---|---|
| RTL, gate at typical delays | 1,382 | 0 | 0 | 0 |
| Gate level, slow | 1,382 | 0 | 0 | 9 |
| Gate level, fast | 1,382 | 0 | 0 | 5 |

`signoff sim signoff/orceq.toml flow --out build/r39/flow_signoff` at commit 82ff63b routed the logic with init with no violation. With the 5% derate, setup slack is 2.806 ns at slow and 3.306 ns at fast, and hold slack 0.419 and 0.177 ns.

## Constraints

Every input is timed against the logic clock with a maximum input delay of 1.6 ns and a minimum of 0.4 ns. rst_n and pd are asynchronous, but timing them from an edge reports the recovery and removal checks at the clear pins. Outputs have a maximum output delay of 1.6 ns and a minimum of 0.

cal_done closes the clock gate, so it has an output delay of its own: half a period plus the gate's three cells at slow (4.3 ns). It is launched by a rising edge and must settle while clk is still high. It then only ends that last pulse early, and the whole low phase is margin before the next rising edge, which an enable still falling would cut into a runt. The shortened last pulse is about 1.1 ns wide at slow, against a minimum pulse width of about 0.2 ns in the kit's flip-flops at the clock tree's slew (run not recorded, written at 398f110).

## Sequencer clear fed back from cal_done

The first cut cleared the sequencer with rst_n and (pd and not cal_done). Because cal_done is a register of the same block, pd rising within a clock-to-output delay of the edge that sets cal_done gave a runt on that clear. The code was already kept apart from it, so no output was wrong, but the loop made the block's behaviour depend on a pulse width that neither RTL simulation nor slack can show. The clear is now rst_n and not pd, taken from the pins alone. A finished search stays finished because the sequencer leaves its wait only while cal_done is low.

## Outputs unknown under pd from time zero

With the calibrator's gate in the bench, rst_n low and pd high from time zero left rep_rst, rep_chg and cmp_clk unknown until the first clock (40 ns in the bench of design review R32, run not recorded), and with rst_n held by its declaration code and cal_done as well. The clears were continuous assignments, and a net that is low from time zero gives the always_ff blocks no negative edge. pd closes the gate, so no clock edge cleared them either. A bare NAND model of the gate had hidden this, because its start-up edge cleared the sequencer. The clears are now made in always_comb, which runs once at time zero after every always_ff has started, so the registers clear with no clock edge. The netlist is unchanged. The bench now holds rst_n low and pd high from their declarations, which gives no event at time zero, and samples every output from time zero. With main's RTL before this change, the same bench counts 11 unknown outputs and 20 failures in the RTL run (the logic bench of commit 12e8356 on the RTL before commit 5e3d2f6, a pairing that was not committed, run before 398f110).

## Extra clock edge from the clock gate

The gate passes a rising edge when pd falls while the pin is high, and cuts the high phase short when pd rises. In RTL the sequencer clear releases at once, and the logic always takes that edge. In the gate-level netlist the edge reaches the registers through the clock tree while pd reaches the clears through its input buffer, so the logic takes it or not, and the search starts 40 or 41 clocks after the release. Only the least significant bit of the wait counter changes on the first edge after a release, so a runt there cannot corrupt the wait, and the code is complete one clock before cal_done rises. The same race leaves runt pulses of about 0.3 ns on rep_chg and cmp_clk as pd rises (run not recorded, written at 398f110). The replica is off by then, and every search begins with a clock of replica reset, so the bench does not judge a pulse that starts within the settling time of a stop.

## Release close to a clock edge

A release of rst_n or pd within the input and clock tree delays of an edge is seen on that edge or the next one. Only the least significant bit of the wait counter changes on the first edge after a release, so the wait moves by one clock and never loses more than that. The gate-level bench moves its releases clear of the edges, because the RTL bench already sweeps release offsets across the whole period.

## Reset released under power-down on transistors

The reset_pd bench (`signoff sim signoff/orceq.toml reset_pd --corner tt`, then slow and fast, at commit 1644b63 on the schematic, since it simulates the reference, calibrator and replica alone) runs the power-on calibration deck with rst_n low from 250 to 300 ns while pd is high, pd falling at 600 ns and the clock running throughout. cal_done stayed low while pd was high and rose 59.5 to 59.6 clocks after pd fell, with codes 12 (tt), 4 (slow) and 21 (fast), equal to a power-on calibration at each corner. A first cut held rst_n low from time zero and no search ran: that reset reaches Icarus through d_cosim as no event, the power-on deck clears the registers only through clock edges during reset, and pd stops those edges. The kit's flip-flops clear on the level, so this is a trap of the model, not of the gates; rst_n in the bench now falls after the supply settles. No extracted run, mismatch sample or other pd timing was run. The reset_pd bench has not been rerun since the clears moved into always_comb.

## Tool traps

- The kit's cell models have zero delays in their specify blocks, so a cell instantiated from them without an SDF has none.
- OpenROAD's read_verilog needs a technology, so the clock gate's SDF is written by the standalone `sta`. Its SDF has zero INTERCONNECT entries, which Icarus annotates only with `-ginterconnect`.

- Icarus rejects `ifnone` on edge-sensitive paths in the kit's cell models, and cannot read COND entries in an SDF file. The bench removes both in build copies, so each arc keeps its unconditional delay from OpenSTA.
- OpenSTA's `write_sdf` leaves the typical value empty unless `-include_typ` is given, and Icarus then annotates nothing.
- The violation counters of OpenSTA (`sta::max_slew_violation_count` and its kin) crash unless `report_check_types` has run first.
- The kit's run_drc.py exits 1 whenever it finds a violation, so the flow script counts the items in its merged report, and fails only if that report is missing.
