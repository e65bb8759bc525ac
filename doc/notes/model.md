# Stage model

The model is compared with the schematic (transistor netlists with estimated wire loads, no layout); no extracted layout exists yet.

The stage model is model/orceq_stage.va, compiled by `make model` into build/orceq_stage.osdi. The model bench (`signoff sim signoff/orceq.toml model --corner tt`) reads every parameter from block simulations at the corner, then runs .ac on the three transistor stages and on three model stages with the same source, wire loads and 0.5 pF ADC load, at k codes 2, 7, 2 and capacitor code 16 (the code calibration finds at typical). It prints both gains at 62.5 MHz and their difference as `gain_error_db`.

| Corner | Transistors | Model | Error |
|---|---|---|---|
| tt | 16.527 dB | 16.604 dB | 0.076 dB |
| slow | 17.789 dB | 17.836 dB | 0.047 dB |
| fast | 14.862 dB | 14.938 dB | 0.076 dB |

These are from `signoff sim signoff/orceq.toml model --corner tt,slow,fast -j 3` on the op-amp with the output sinks and the stage split into `stage_network` and `stage`.

## Design failures met

**Shunt branch read as a plain series RC.** A series RC fitted at the boost pole put the three-stage gain 1.2 dB below the transistors at typical. The RT resistors of stage 1 are long rppd strips whose substrate capacitance turns the branch into an RC line above about 10 MHz, and the disabled branches of a code load the T node through their floating bottom plates. The model now carries RT's substrate capacitance at its middle (cpt) and a T node capacitance (ct), fitted over a quarter of the pole frequency up to 150 MHz within 2%. Below that band the off switches leak at fast, which a lossless fit cannot follow.

**Branch driven against vcm.** The branch current returns through vss, so a drive referenced to vcm put the generator's output impedance in series and showed a resonance near 30 MHz. Every block drive now refers to an ideal follower of vcm.

**Loads returned to vcm.** Next-stage loads tied to vcm pulled the generator down, and the operating point had every output low. They return to the follower instead.

**Slow corner.** With the earlier op-amp the operating point at slow had both outputs at vss in every method tried (dynamic gmin, source stepping, transient operating point), so no gain was read. The op-amp's fixed sinks on the first-stage outputs remove that state, and slow now reads 0.047 dB.

**Stage split in two subcircuits.** The bench stopped with "the stage netlist holds more than one subcircuit" once the stage was split into `stage_network` and `stage` for the stability bench. It now takes the passives from the one subcircuit that holds the input resistors on inp.
