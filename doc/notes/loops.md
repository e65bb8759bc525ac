# Loop benches

The tables and figures below come from `signoff sim` runs of each bench at tt, slow and fast on the schematic, with the circuit of commit 68659f7, which split the op-amp and CMFB into full and quarter cells, before the equalizer's unit capacitors were re-trimmed (commit c8d0877) and before the drawn op-amp and CMFB were simulated from their extraction (commit 60e6559). The benches are those committed at 291e885, and the note was written at 3a2de63. The last section gives the first runs on the extraction.

## Stage loops

The stability bench (benches/stability.py) reads each stage's cell and network (ri, ra, rb, rt, cn, cf) from circuit/equalizer.spice, so it always closes the networks that the equalizer uses. Each stage's loop is opened at the amplifier outputs and read by double injection, differential and common mode, at every k code at capacitor code 16 and at k code 7 with codes 0 and 31. Stage 1 is loaded by the stage-2 cell and network, stage 2 by stage 3's, and stage 3 by the 0.5 pF ADC load. The phase margin rows are judged as before.

The closed-loop pole row compares wt/NG with 2·wp1 of each stage's own target (4, 90 and 120 MHz) and prints the ratio, which must be at least 1. wt is |A|·f at 200 MHz, with A the loop gain divided by the loaded feedback factor. NG is read from the loaded network, as the largest 1/|β| below the loop's last unity crossing, so Cf, the op-amp's input capacitance and the disabled branches count wherever they raise it. The plan's formula NG = 2 + (2 − Δ)(k − 1)/(1 − Δ) is printed beside it (ng_formula, pole_ratio_formula) but not judged. At the top k codes the two agree within 6% (the network reads lower in stages 2 and 3, because Cf shunts the T network near the closed-loop pole). At k codes 0 to 2 the network reads 4 to 5.5 against the formula's 2 to 4.4, because the input capacitance lifts 1/|β| near 1 GHz, still with a ratio above 1.4.

| Run (signoff sim, schematic) | tt | slow | fast |
|---|---|---|---|
| pm_deg, worst stage and code | 67.7° | 65.4° | 73.1° |
| cm_pm_deg, worst stage | 52.4° | 55.6° | 48.7° |
| pole_ratio, worst stage and code | 1.093 | **0.857** | 1.492 |
| pole_ratio_formula, worst | 1.054 | 0.826 | 1.449 |

At slow the row fails in stages 2 and 3 at k codes 6 and 7 (stage 2 at k code 7, capacitor code 31, is the worst), because wt there is 1.57 to 1.61 GHz against the 2.0 GHz that the op-amp was sized for. The op-amp bench shows the same shortfall.

## Op-amp

The op-amp bench (benches/opamp_ol.py) opens the same stage loops at k code 0 and capacitor code 16, and prints for each stage |A|·f at 200 MHz, the |A| = 1 crossing, the DC gain, the loop's own phase margin at NG 2 and the input capacitance per side. The size-1 cell's figure is gbw_ghz (stages 2 and 3) and the quarter cell's is gbw_q_ghz (stage 1), which has no row since stage 1 needs far less.

Vds − Vdsat of every tail (op-amp and CMFB, full and quarter cells) comes from a bench-side copy of the tail device: the same size, its gate, drain and source driven by buffers from the tail's own gate, drain and source nodes, so it carries the same current and nothing loads the circuit. The extraction renumbers the drawn cells' devices, but their nets keep the schematic names, so the copy still works when opamp and cmfb are extracted. In the quarter cells, which stay schematic, the bench checks the copy against the device's own Vdsat and stops if they differ by more than 1 mV.

| Figure (signoff sim, schematic) | tt | slow | fast |
|---|---|---|---|
| gbw_ghz, stages 2 and 3 | 2.09 to 2.12 | **1.63 to 1.67** | 2.89 |
| gbw_q_ghz, stage 1 | 1.78 | 1.40 | 2.45 |
| dc_gain_db, lowest | 38.0 | 43.2 | 36.0 |
| cin_ff, largest | 44.6 | 42.9 | 47.4 |
| op-amp tail Vds − Vdsat, stage 1 / stages 2 and 3 | 59 / 62 mV | 20 / 22 mV | 99 / 102 mV |
| CMFB tail Vds − Vdsat, stage 1 / stages 2 and 3 | 204 / 134 mV | 164 / 91 mV | 244 / 176 mV |

Every tail stays in saturation at every corner. At slow the op-amp tails keep only about 20 mV, and the size-1 tail carries 239 µA, against 356 µA at tt.

## vcm follower

The follower bench (benches/follower.py) opens the two-stage Miller loop of the vcm follower at the gate of its feedback device xb1. It copies the bias cell from the corner's netlist as bias_open with that gate on its own port, then closes the loop through a zero-volt source and a zero current source, so the operating point is that of the closed loop (the bench stops if the two sides differ by more than 10 µV). vcm loads the loop as in the macro: the whole equalizer at k codes 2, 7 and 2 and the capacitor code of a calibration transient run first (every CMFB reference gate and hold switch), and the stage-1 inputs terminated on vcm through 50 Ohm a side. Until commit baeff61 it tied code 16. At tt the calibrated code 12 reads 51.17° against 51.18° at code 16 (follower bench, `signoff sim` at tt at commit baeff61, against the CI run at 57cac65, extracted). The loop gain is combined from both injections in Python (orceq/stageloop.py), which refuses a loop that is positive at the lowest frequency or never falls through 1.

| Figure (signoff sim, schematic) | tt | slow | fast |
|---|---|---|---|
| pm_deg | 54.7° | 57.6° | 52.6° |
| crossing | 37.6 MHz | 28.2 MHz | 50.1 MHz |
| DC loop gain | 42.0 dB | 40.4 dB | 40.9 dB |

## Comparator offset

The comparator bench follows its ten decisions at 1 and 4 mV with a rising and then a falling staircase from −2.5 to +2.5 mV in 0.1 mV steps, one step a strobe, and takes the offset as the mid-point of the two turning points. The limit of 2.0 mV comes from the wp1 budget, which allows the comparator's offset and threshold ratio 0.5% of RC, and 1% of RC is 4.0 mV at the threshold at 1.08 V. The row runs without mismatch, so it reads the systematic offset of the unequal input loads and the kickback.

## First runs on the extracted op-amp and CMFB

With the layout keys set, opamp and cmfb (stages 2 and 3) are simulated from their extraction and the quarter cells stay schematic. At tt the op-amp bench gives gbw_ghz 2.71 to 2.72 GHz, DC gain 36.8 dB or more, every tail at least 60.7 mV out of triode, and the lowest own phase margin 49.6°. The input capacitance of the extracted size-1 op-amp is 55.4 fF a side, above the 50 fF row, so that row fails at tt on the extraction. The stability bench gives a worst differential margin of 49.6°, a worst common-mode margin of 52.0° and a closed-loop pole ratio of 1.314 or more. The follower's phase margin is 51.2°. All of these are at tt, from the op-amp, stability and follower benches on the circuit of commit 291e885 (text written at 3a2de63 and 215fb0f). The slow and fast corners and the crossings were not run on the extraction.
