# Replica, comparator and trim bench: design failures met

Figures in this note come from the trim and comparator benches and from plain ngspice probe decks, all on the schematic (transistor netlists with estimated wire loads, no layout), except the power bench times in the last section. Each section names its runs.

## Comparator loading and kickback

The first replica put the comparator's 64 µm² input pair straight on the 1 pF replica node. Its gate capacitance took part of the charge, so the replica read 40 mV (about 5% of the threshold) below the same node without the comparator, and that share of gate capacitance moves with process and with the code. The kickback of the clocked pair was 140 mV on both inputs, and the threshold node (216 fF behind 20 kOhm) recovered in 4.3 ns while the replica node recovered only at its reset, so the decision moved by several mV with the code.

The comparator now samples. A preamplifier pair (50 µm by 1.5 µm, 75 µm² a device) stays biased while calibrating, and its replica-side gate waits on the threshold while the strobe is low. Three gate delays after the strobe rises, that gate is joined to the replica node. The shared charge scales inp − inn by C/(C + Cgate) but never changes its sign, and the replica never charges the gate. The replica unit is doubled to 2 pF behind 3.98 kOhm, so the gate share (about 0.4 pF) costs at most 20% of overdrive. The threshold divider is now about 2 kOhm Thevenin, so it recovers from the joined gate within a trial.

The latch fires about 3.5 ns after the strobe (an rppd and cap_cmim delay), when the preamplifier has settled. A strobe at the same edge read the preamplifier while it still lagged the end of the charge, and that lag is about 30 mV of input.

The first latch behind the preamplifier was the clocked StrongARM pair. Its channel formed at every strobe and kicked the preamplifier outputs by 0.1 to 0.2 V, depending on each output's own level, so at fast the kick reversed a 38 mV preamplifier output and an input 8.8 mV below the threshold read as above. A second pair that stays biased, with a regenerative PMOS load precharged by the delayed strobe, forms no channel at the strobe and fixed it.

The figures of this section come from probe decks of the replica and comparator at the corners named, run while the sampling comparator was designed and before commit 2119b1f committed it (text written at d8fc48d). The decks were not committed and are not rerun.

## Stage branches against the replica

At the 100 m k codes the disabled unit branches of each k bank still load the T node. Their bottom plates float on the off switches' junction and overlap capacitance, which is a capacitive path in series with the branch resistor. Stage 3 at k code 2 reads wp1 of 221 to 236 MHz against 120 MHz, and its T-node capacitance at 1 MHz is 1.53 pF against 1.14 pF for the enabled branch alone. With every k weight enabled, stage 3 reads −4.4% and stage 1 −0.7% at slow. Stage 3's wp1 is wp1_stage3_mhz of the trim bench at tt, slow and fast at commit e728553. The T-node capacitances and the readings with every k weight enabled, here and in the next paragraph, come from variants of that bench that were not committed, run before commit d8fc48d.

The switch width scales with 1/RT, so its junction share of C scales with wp1. Stage 2 and 3 therefore carry more parasitic capacitance than the replica and read 1.6 to 4.4% low, and stage 1 less.

The wp1 row is the pole of the enabled shunt branch, so the k bank is three `shunt_branch` subcircuits, and the trim bench drives the enabled branches alone. The disabled branches' load on the T node is real and stays in every stage response, where the flatness, boost and eye rows see it. To centre the stages on the replica, each stage's unit capacitor is sized below 1/(2π·wp1·RT) by the parasitic share measured at tt (0.6%, 2.6% and 3.3% in stages 1, 2 and 3). The trim bench then reads −1.3 to +1.4% over the corners, against −4.3 to −0.2% before, and stage 3 stays inside ±5% over the 10 mismatch samples (−2.4% worst, against −5.4% before). The shares and the figures before come from the trim bench at tt, slow and fast, with its 10 mismatch samples at tt, at commit fb149b4, and the figures after from the same runs at commit 0a93b31.

## Disabled k branches and the capacitor range

The first bank put every segment switch and the branch switch on one shared bottom plate, so a disabled branch floated that plate on the junctions and overlaps of six switches. That is RT/w in series with p·w·C on the T node, with p the disabled capacitance per unit weight as a share of the unit capacitor. A one-RC fit of the whole T-node admittance reads this second branch as a shift of wp1, so the trim bench never fits the whole admittance. It drives every unit branch of every stage alone at its T node, once switched on and once off, in one .ac deck at the held code. The enabled admittance of a k code is the sum of its set weights and gives wp1 at its 45° phase, and the sum of the clear weights gives the disabled load Cd as a series R-C at the stage's wp1 target. Every k code 1 to 7 is printed (wp1_errorN_kK_pct, disabled_loadN_kK_pf, disabled_poleN_kK_mhz), and wp1_errorN_pct is the worst over the k codes.

Each capacitor of the bank now has its own switch, as wide as its share of the unit capacitor, and a segment's gate is its code bit ANDed with the branch enable by a kit cell. A disabled branch then floats each plate on one drain, and every part keeps the same Ron·C. The switches take 2% of RT (1.5% before), in the stages and in the replica alike, so Ron's rise with temperature cancels between them. The code now spans 0.72 to 1.47 of the nominal capacitor in 31 steps (0.77 to 1.43 before), and the unit capacitors were re-trimmed to 3.477, 1.039 and 0.559 pF.

| p, share of the unit capacitor | stage 1 | stage 2 | stage 3 |
|---|---|---|---|
| shared bottom plate, tt / slow / fast | 0.97 / 1.03 / 0.93% | 8.8 / 9.0 / 8.7% | 11.7 / 12.0 / 11.4% |
| own switch per capacitor, tt / slow / fast | 0.68 / 0.76 / 0.62% | 2.9 / 3.3 / 2.7% | 4.3 / 4.8 / 3.9% |

At tt stage 3's Cd falls from 0.40 pF to 0.14 pF at k code 1 and its pole rises from 632 MHz to 2.4 GHz. At fast (85 C) an off switch leaks enough at 4 MHz that stage 1's disabled load no longer reads as a series R-C, so its printed pole (tens of MHz) is the leakage and not a capacitance.

These figures come from `signoff sim signoff/orceq.toml trim` on the schematic (transistor netlists with estimated wire loads, no layout), runs build/so_s1 (before, on the shared bottom plates of commit b8eead1) and build/so_s2, so_s4 and so_s5 (after, at commit c8d0877), written at 8456a1e.

| Figure, worst over k codes 1 to 7 | tt | slow | fast |
|---|---|---|---|
| calibrated code | 12 | 4 | 21 |
| wp1 error, stage 1 / 2 / 3 | −1.06 / −1.01 / −1.20% | +1.13 / +1.27 / +1.16% | −0.44 / −0.22 / +0.34% |
| wp1 error over 10 fixed-seed mismatch samples | −1.7 to +1.9% (codes 11 and 12) | | |

## Range

The trim bench reads SIGNOFF_RCSCALE (default 1), which scales rppd's sheet resistance after the corner header, so every RT unit and the replica resistor move together. The rows trim_code_rc_spread and wp1_rc_spread_stage1 to 3 set it to 0.7 and 1.3 at tt. The code lands on 29 at 0.7 and on 2 at 1.3, and wp1 stays within −0.7 to +1.2% at every k code. Stacked on the slow or fast corner's own RC the scale leaves the code range (0 at slow and 1.3, 31 at fast and 0.7, −12% and +19% of wp1), which is outside the specification's ±30%. These figures come from the trim bench with SIGNOFF_RCSCALE at 0.7 and 1.3, at tt and stacked at slow and fast, at commit c8d0877 on the schematic (text written at 8456a1e). Their run folders were not recorded.

## Drift across temperature

The trim_drift bench runs the trim bench with `--drift`. It calibrates at 0 or 85 C, then reads every k code at that temperature and again at the other end with the code held (drift_wp1_errorN_pct). The rows wp1_drift_stage1 to 3 run it at both ends for each corner's process and supply. Run build/so_s6 (`signoff sim signoff/orceq.toml trim_drift --corner tt,slow,fast` at commit c8d0877, schematic) gave the worst over k codes below.

| Calibrated at | tt code, wp1 at the other end | slow | fast |
|---|---|---|---|
| 0 C, read at 85 C | 12, −2.39 / −2.22 / −2.45% | 4, −1.07 / −0.98 / −1.39% | 22, −2.33 / −2.08 / −2.12% |
| 85 C, read at 0 C | 11, +2.00 / +2.18 / +2.23% | 4, +1.13 / +1.27 / +1.16% | 21, +1.47 / +1.81 / +2.08% |

wp1 falls by about 2.4% from 0 to 85 C with the code held, because rppd and cap_cmim both rise with temperature while the switches' share is the same in the replica and the stages. With 10 mismatch samples spreading ±1.9% at tt, the worst case stays inside ±5%, so no series rhigh is placed in the RT units or the replica resistor. The drift runs were made without mismatch samples.

## Simulation time of the segment gates

With one AND cell per segment in every bank (90 in the equalizer), a 9.5 µs transient of the equalizer alone took 24.8 s against 9.9 s without the cells (schematic, `signoff sim --schematic` of a probe bench, not committed, run before commit 99feea4), and the power bench, slowed also by the extraction of the drawn op-amp that landed at the same time, went from about 4 to 17 minutes a corner (run not recorded, written at 6e8d621, the slower runs with the extracted op-amp and CMFB). The gates depend only on the code bit and the branch enable, which both halves of a stage share, so each stage now has one set of 15 gates (kgates in circuit/kbank.spice) that drives both halves. The switches and the figures of the trim bench are unchanged.

## Bottom plates at power-on

The capacitors of the branches that the k code disables, and of the segments that the code leaves off, floated from power-on. The supply ramp lifted their bottom plates with their top plates to about 0.65 V at fast, and in a sleep each such plate drains the held node above it through its off switch (design review R39). Every segment and branch switch of the stages is now on from reset until the first search starts, so each plate is grounded through its own switch. The calibrator's init output holds them (en = k or init, segment = code bit and k, or init), and circuit/kbank.spice builds the gates from the kit's OR2 and A21O cells.

The plates were read in a probe deck of the whole macro from power-on at fast. The supply ramps to 200 ns, rst_n is released at 301 ns, the k codes are those of 100 m (2, 7 and 2) and the input is 0.25 V differential DC on vcm. The op-amp and CMFB are extracted. The reads are at 615 ns, the end of the 40-clock wait, and at 815 ns, after cal_done. The deck was run with `signoff sim` on a configuration that holds the library part of signoff/orceq.toml and the deck, at commit 5a87c8e (before) and on the circuits of commit 75cb37f (after). It is not committed. Both runs calibrate to code 21. Voltages are in mV, p half.

| Plate | Before, end of wait | Before, after cal_done | After, end of wait | After, after cal_done |
|---|---|---|---|---|
| stage 1, weight 1, fixed part (disabled) | 665.6 | 632.9 | 0.48 | 128.6 |
| stage 1, weight 4, fixed part (disabled) | 665.3 | 632.4 | 0.45 | 128.6 |
| stage 3, weight 1, fixed part (disabled) | 648.7 | 636.8 | 0.00 | 4.31 |
| stage 3, weight 4, fixed part (disabled) | 628.1 | 608.1 | 0.00 | 4.09 |
| stage 1, weight 2, segment 1 (off at code 21) | 665.0 | 68.8 | 0.49 | 22.1 |
| stage 1, weight 2, segment 3 (off at code 21) | 665.1 | 125.8 | 0.50 | 57.1 |
| stage 3, weight 2, segment 1 (off at code 21) | 660.0 | −18.6 | 0.00 | −23.1 |
| stage 3, weight 2, segment 3 (off at code 21) | 654.2 | −4.5 | 0.00 | −17.6 |

At the end of the wait every plate of the three stages, on both halves, is within 0.52 mV of vss, against up to 892 mV before. In stage 3 the disabled plates stay within 4.3 mV of vss after cal_done. The segments that the code leaves off were switched on by some trial in both runs, and what they carry after cal_done comes from the trials, mostly the charge that their switches inject as they open.

Stage 1's disabled plates do not stay at vss. Its T node is still 140 mV below its settled level when init falls (0.58 V against 0.72 V), because with every capacitor on it charges with a time constant of about 240 ns after the supply ramp. The floating plates then follow the top as it settles, and end 129 mV above vss. Holding init until cal_done, tried on a copy of the logic and not committed, leaves 45 mV. Stage 1 therefore needs a longer wait, or a release of rst_n well after the supply has settled, before its plates start at vss. This is still open.

The power bench at fast (`signoff sim signoff/orceq.toml power --corner fast --samples 0`, op-amp and CMFB extracted) was run on commit 5a87c8e and on the circuits of commit 75cb37f for this note. The held common modes below are the largest of the six held nodes, in mV from the active level, in the 30 µs sleep that starts at 1.3 µs, read from the bench's record of the held common modes.

| Figure | Before | After |
|---|---|---|
| held, 20 ns after pd | −49.67 | −46.77 |
| held, 2 µs | −43.88 | −28.78 |
| held, 10 µs | −68.28 | −20.71 |
| held, 31.2 µs | −31.49 | −15.45 |
| held_cm row | 68.65 | 46.77 |
| power-down current, clock running (µA) | 3.44 | 3.60 |
| wake-up after the 30 µs sleep (ns) | 190.79 | 190.72 |

Before the change the held nodes kept falling for about 10 µs after the entry, as the floating plates drained them. After it they only recover from the entry, so the held_cm row is now set by the entry kick of design review R38 and still misses its 20 mV. The power-down current rose by 0.16 µA, which is taken to be the leakage of the added kit cells (45 A21O and 9 OR2 cells in place of 45 AND2 cells, and one BUF4); no run separated it.

The forced switches leave the calibration itself alone. On the probe deck the replica's first trial reads 887.11 mV against a threshold of 832.73 mV in both runs, and vcm at that strobe differs by 0.42 mV. `signoff sim signoff/orceq.toml trim --corner tt --samples 0` gives the same figures on the circuits of commit 75cb37f as on commit 5a87c8e (codes 12, 29 and 2 at RC scales 1, 0.7 and 1.3, wp1 errors −1.056, −1.013 and −1.206% at scale 1), both runs made for this note on the schematic. `signoff sim signoff/orceq.toml reset_pd --corner tt --samples 0` on the circuits of commit 75cb37f calibrates to code 12 after a reset under pd, equal to its power-on code.
