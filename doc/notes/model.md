# Stage model

The stage model is model/orceq_stage.va, compiled by `make model` into build/orceq_stage.osdi. The model bench (`signoff sim signoff/orceq.toml model --corner tt`) reads every parameter from block simulations at the corner, then runs .ac on the three transistor stages and on three model stages with the same source, wire loads and 0.5 pF ADC load, at k codes 2, 7, 2 and capacitor code 16 (the code calibration finds at typical). It prints both gains at 62.5 MHz and their difference as `gain_error_db`.

| Corner | Transistors | Model | Error |
|---|---|---|---|
| tt | 17.402 dB | 17.460 dB | 0.058 dB |
| fast | 15.776 dB | 15.774 dB | 0.002 dB |
| slow | no gain read | | |

## Design failures met

**Shunt branch read as a plain series RC.** A series RC fitted at the boost pole put the three-stage gain 1.2 dB below the transistors at typical. The RT resistors of stage 1 are long rppd strips whose substrate capacitance turns the branch into an RC line above about 10 MHz, and the disabled branches of a code load the T node through their floating bottom plates. The model now carries RT's substrate capacitance at its middle (cpt) and a T node capacitance (ct), fitted over a quarter of the pole frequency up to 150 MHz within 2%. Below that band the off switches leak at fast, which a lossless fit cannot follow.

**Branch driven against vcm.** The branch current returns through vss, so a drive referenced to vcm put the generator's output impedance in series and showed a resonance near 30 MHz. Every block drive now refers to an ideal follower of vcm.

**Loads returned to vcm.** Next-stage loads tied to vcm pulled the generator down, and the operating point had every output low. They return to the follower instead.

**Slow corner.** At slow the op-amps settle with both outputs at vss in every operating point found (dynamic gmin, source stepping, transient operating point), in the block deck and in the whole equalizer, with the summing nodes near 0.37 V. Node sets near vcm do not help. The model bench therefore stops at slow with "the low-frequency gain is not in phase", and the row stays pending until the op-amp starts at slow.
