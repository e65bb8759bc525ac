# Calibration logic notes

Figures in this note come from the RTL and gate-level benches in Icarus and from the stock OpenROAD flow, run by `signoff sim signoff/orceq.toml logic` and `flow`.

These are the design failures met while building the calibration logic (rtl/cal_sar.sv), its bench and its flow, each with its cause and fix.

## Sequencer clear fed back from cal_done

The first cut cleared the sequencer with rst_n and (pd and not cal_done). Because cal_done is a register of the same block, pd rising within a clock-to-output delay of the edge that sets cal_done gave a runt on that clear. The code was already kept apart from it, so no output was wrong, but the loop made the block's behaviour depend on a pulse width that neither RTL simulation nor slack can show. The clear is now rst_n and not pd, taken from the pins alone. A finished search stays finished because the sequencer leaves its wait only while cal_done is low.

## Extra clock edge from the clock gate

The NAND2 clock gate at the pin gives the logic one more rising edge when pd rises while the clock source is high. In RTL the pd clear wins at once. In the gate-level netlist the edge reaches the registers through the clock tree in about 0.4 ns at slow, while pd reaches the clears through its input buffer in about 0.5 ns, so that extra edge can still finish the search. The code is complete one clock before cal_done rises, so either outcome is correct, and the gate-level bench accepts both within PERIOD/2 plus the settling time of the edge. The same race leaves runt pulses of about 0.3 ns on rep_chg and cmp_clk as pd rises. The replica is off by then, and every search begins with a clock of replica reset, so the bench does not judge a pulse that starts within the settling time of a stop.

## Release close to a clock edge

A release of rst_n or pd within the input and clock tree delays of an edge is seen on that edge or the next one. Only the least significant bit of the wait counter changes on the first edge after a release, so the wait moves by one clock and never loses more than that. The gate-level bench moves its releases clear of the edges, because the RTL bench already sweeps release offsets across the whole period.

## Reset released under power-down on transistors

The reset_pd bench (`signoff sim signoff/orceq.toml reset_pd --corner tt`, then slow and fast, on the schematic) runs the power-on calibration deck with rst_n low from 250 to 300 ns while pd is high, pd falling at 600 ns and the clock running throughout. cal_done stayed low while pd was high and rose 59.5 to 59.6 clocks after pd fell, with codes 12 (tt), 4 (slow) and 21 (fast), equal to a power-on calibration at each corner. A first cut held rst_n low from time zero and no search ran: that reset reaches Icarus through d_cosim as no event, the power-on deck clears the registers only through clock edges during reset, and pd stops those edges. The kit's flip-flops clear on the level, so this is a trap of the model, not of the gates; rst_n in the bench now falls after the supply settles. No extracted run, mismatch sample or other pd timing was run.

## Tool traps

- Icarus rejects `ifnone` on edge-sensitive paths in the kit's cell models, and cannot read COND entries in an SDF file. The bench removes both in build copies, so each arc keeps its unconditional delay from OpenSTA.
- OpenSTA's `write_sdf` leaves the typical value empty unless `-include_typ` is given, and Icarus then annotates nothing.
- The violation counters of OpenSTA (`sta::max_slew_violation_count` and its kin) crash unless `report_check_types` has run first.
- The kit's run_drc.py exits 1 whenever it finds a violation, so the flow script counts the items in its merged report, and fails only if that report is missing.
