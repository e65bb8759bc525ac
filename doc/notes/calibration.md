# Replica, comparator and trim bench: design failures met

Figures in this note come from the trim and comparator benches and from plain ngspice probe decks, all on the schematic (transistor netlists with estimated wire loads, no layout).

## Comparator loading and kickback

The first replica put the comparator's 64 µm² input pair straight on the 1 pF replica node. Its gate capacitance took part of the charge, so the replica read 40 mV (about 5% of the threshold) below the same node without the comparator, and that share of gate capacitance moves with process and with the code. The kickback of the clocked pair was 140 mV on both inputs, and the threshold node (216 fF behind 20 kOhm) recovered in 4.3 ns while the replica node recovered only at its reset, so the decision moved by several mV with the code.

The comparator now samples. A preamplifier pair (50 µm by 1.5 µm, 75 µm² a device) stays biased while calibrating, and its replica-side gate waits on the threshold while the strobe is low. Three gate delays after the strobe rises, that gate is joined to the replica node. The shared charge scales inp − inn by C/(C + Cgate) but never changes its sign, and the replica never charges the gate. The replica unit is doubled to 2 pF behind 3.98 kOhm, so the gate share (about 0.4 pF) costs at most 20% of overdrive. The threshold divider is now about 2 kOhm Thevenin, so it recovers from the joined gate within a trial.

The latch fires about 3.5 ns after the strobe (an rppd and cap_cmim delay), when the preamplifier has settled. A strobe at the same edge read the preamplifier while it still lagged the end of the charge, and that lag is about 30 mV of input.

The first latch behind the preamplifier was the clocked StrongARM pair. Its channel formed at every strobe and kicked the preamplifier outputs by 0.1 to 0.2 V, depending on each output's own level, so at fast the kick reversed a 38 mV preamplifier output and an input 8.8 mV below the threshold read as above. A second pair that stays biased, with a regenerative PMOS load precharged by the delayed strobe, forms no channel at the strobe and fixed it.

## Stage branches against the replica

At the 100 m k codes the disabled unit branches of each k bank still load the T node. Their bottom plates float on the off switches' junction and overlap capacitance, which is a capacitive path in series with the branch resistor. Stage 3 at k code 2 reads wp1 of 221 to 236 MHz against 120 MHz, and its T-node capacitance at 1 MHz is 1.53 pF against 1.14 pF for the enabled branch alone. With every k weight enabled, stage 3 reads −4.4% and stage 1 −0.7% at slow.

The switch width scales with 1/RT, so its junction share of C scales with wp1. Stage 2 and 3 therefore carry more parasitic capacitance than the replica and read 1.6 to 4.4% low, and stage 1 less.

The wp1 row is the pole of the enabled shunt branch, so the k bank is now three `shunt_branch` subcircuits, and the trim bench drives only the branches that the stage's k code enables. The disabled branches' load on the T node is real and stays in every stage response, where the flatness, boost and eye rows see it. To centre the stages on the replica, each stage's unit capacitor is sized below 1/(2π·wp1·RT) by the parasitic share measured at tt (0.6%, 2.6% and 3.3% in stages 1, 2 and 3). The trim bench then reads −1.3 to +1.4% over the corners, against −4.3 to −0.2% before, and stage 3 stays inside ±5% over the 10 mismatch samples (−2.4% worst, against −5.4% before).
