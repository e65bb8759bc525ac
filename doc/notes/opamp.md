# Op-amp and CMFB design notes

The op-amp is a two-stage Miller amplifier with an NMOS input pair, PMOS loads driven by the CMFB (cmc), PMOS common-source outputs and NMOS output sinks. One size serves all three stages for now, sized for stage 3. The CMFB senses the outputs through 40 kOhm rhigh resistors and drives the first-stage loads through a diode mirror.

## Figures

Run `signoff sim signoff/orceq.toml opamp_ol --corner tt` (also slow and fast) for the open-loop figures, and `signoff sim signoff/orceq.toml stability --corner tt` for the loop margins. The open-loop bench uses the stage-3 network at k code 0 with 0.5 pF per side.

| Figure | tt | slow | fast | Budget |
|---|---|---|---|---|
| \|A\|·f at 200 MHz (GHz) | 2.47 | 2.06 | 3.17 | ≥ 2.0 at slow, about 2.4 at tt |
| \|A\| = 1 crossing (GHz) | 1.72 | 1.47 | 2.14 | printed only |
| DC gain with the stage-3 load (dB) | 41.9 | 44.1 | 40.6 | ≥ 30 |
| own phase margin at NG 2 (deg) | 76.2 | 76.6 | 79.0 | ≥ 60 |
| input capacitance per side (fF) | 45.7 | 44.7 | 47.4 | ≤ 50 |
| input-pair tail Vds (V) | 0.169 | 0.128 | 0.217 | printed only |
| op-amp and CMFB current with both bias inputs (mA) | 3.28 | 2.54 | 4.69 | ≤ 3.5 at tt |
| worst differential margin, every stage and code (deg) | 76.3 | 76.6 | 79.0 | ≥ 45 |
| worst common-mode margin, every stage (deg) | 55.8 | 58.1 | 50.7 | ≥ 45 |

At slow the closed-loop pole wt/NG at the top k code is 187 MHz in stage 2 (2·wp1 = 180 MHz) and 246 MHz in stage 3 (240 MHz), so both stages clear it with little room.

## Stability bench

The stage netlist is split into `stage_network` (input resistors, T-network, k banks, Cf, holds, wire loads) and `stage`, which adds the op-amp and CMFB. The stability bench builds each stage from `stage_network`, `opamp` and `cmfb` with the loop opened between the op-amp outputs and the network, and injects voltage and current there (Middlebrook double injection), differentially and in common mode. Stage 1 is loaded by a full stage 2, stage 2 by a full stage 3, and stage 3 by 0.5 pF per side. All three stages run in one circuit and share the four analyses of each code setting.

The margin is the angle between the loop gain and −180° at each 0 dB crossing, taken at the worse crossing. The common-mode loop gain can rise in phase before its crossing (see below), so the phase is wrapped to ±180° before this is read.

## Failures met and their fixes

**Supply current over budget (4.15 mA).** The output sinks mirror a diode at 0.33 V onto a drain at 0.68 V, and channel-length modulation made 1.78 mA out of a nominal 1.2 mA. The sinks were narrowed to 44 times the diode, which gives 1.23 mA at tt.

**|A|·f at 200 MHz of 1.54 GHz.** The xm6 overlap capacitance and the x1 node add about 100 fF to the 200 fF Miller capacitor. Cc is now 85 fF, which gives 2.47 GHz at tt and 2.06 GHz at slow with the own margin still at 76 degrees.

**Latch with both outputs low at slow.** With the outputs near vss, the summing nodes sit near 0.35 V and the input pair and the CMFB pair are both cut off, so nothing pulls x1 down. A fixed 55 µA sink on each x1 node lets the loads (turned off by the CMFB) hand x1 to the sinks, which turns the outputs back on.

**Common-mode margin of 33 to 46 degrees.** Three paths were found. The output sinks share their gate with the tail and the bias diode, so the output common mode reached the tail current through their Cgd. The input pair's tail sits at the edge of saturation (0.13 V at slow), so the input common mode, which is half the output common mode through the network, modulates the tail current in the positive sense. And the CMFB loop crossed near 1 GHz, close to the cmc pole. The fix is a 5 kOhm rppd resistor between the bias diode and the output sink gates, the CMFB diode current raised to 120 µA so the cmc pole moves up, and a CMFB pair of 8 µm. The resistor leaves the sink gates free above about 20 MHz, where they follow the output common mode through Cgd and damp it. Differential signals cancel on the shared gate. A capacitor on cmc was tried and made the margin worse (5 degrees), because the positive tail path then dominates.

**Common-mode offset of up to 105 mV at fast.** A CMFB pair with a lower gain (4 µm by 0.5 µm) left the mirrors' systematic imbalance uncorrected. The 8 µm pair keeps the output common mode within 5 to 18 mV of vcm across the corners.

## Open points

- The current is 4.69 mA at fast, because the constant-gm reference gives more current there. The budget is set at typical only.
- The linear output swing has no bench yet. A DC sweep of a full stage 3 at k code 0 into 0.5 pF per side, run once outside signoff, showed the incremental gain falling from 0.983 at zero to 0.978 at ±0.3 V per side at tt, and from 0.986 to 0.976 at slow. The output PMOS Vsd at the swing peak is not printed yet.
- Per-stage sizes (about 0.9, 1.6 and 3.3 mA) are not done. Every stage uses the stage-3 size.
- At k code 0 the k bank still loads the T node with about 0.3 pF through RT, because each floating bottom plate carries the branch switch's drain junction and the enabled segment switches' gate capacitance. The feedback factor of stage 3 falls from 0.5 to about 0.26 at 300 MHz, which lowers the loop crossover and the closed-loop bandwidth at code 0.
