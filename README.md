# Orceq

Orceq is a hard-macro continuous-time receive equalizer for the analog front end of a 1000BASE-T PHY on IHP SG13G2. It sits between the line termination and the ADC and restores the loss of 100 m of CAT5 up to 62.5 MHz, so the PAM5 eye at the ADC is open at 125 Mbaud without a digital FFE. It runs from 1.2 V sg13_lv devices.

Three cascaded inverting stages each use series-capacitor T-network feedback: unity gain at DC and a boost k above the pole wp1 = 1/(RT·C) of the T-node shunt branch. A switch bank sets k in each stage, and one 5-bit capacitor code, shared by every stage, trims wp1 against a replica RC at power-on. The code is held through power-down, so the macro sleeps at microamps and wakes in 500 ns without recalibrating.

## Block diagram

```
             +---------+     +---------+     +---------+
 inp/inn --->| stage 1 |---->| stage 2 |---->| stage 3 |---> outp/outn (ADC)
             | 4 MHz   |     | 90 MHz  |     | 120 MHz |
             +----^----+     +----^----+     +----^----+
      k1[2:0] ----+ k2[2:0] ------+ k3[2:0] -------+
                  |               |                |
   code[4:0] -----+---------------+----------------+----------+
                                                              |
 +-------------+  bias, vcm   +----------------+  cmp   +-----+------+
 | reference   |------------->| replica RC and |------->| cal_sar    |<--- clk, rst_n, pd
 | start-up,pd |              | comparator     |<-------| logic      |---> cal_done
 +-------------+              +----------------+ phases +------------+
```

The ports, the calibration sequence and the design are described in the datasheet (doc/datasheet.md).

## Results

Every row of the specification is judged by `signoff run signoff/orceq.toml` at the typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs) corners. The op-amp and CMFB of stages 2 and 3 are drawn (layout/draw.py) and every bench simulates their extraction. The quarter-size cells of stage 1, the reference, the banks, the replica and the comparator are simulated from their schematics with estimated wire loads. The view column says which: "extracted" means the drawn op-amp and CMFB inside schematic surroundings. Each run folder's cells.spice shows the extraction ("extracted by Magic"), although signoff's table words every row of this configuration of kind models as "on the schematic".

The figures below come from one `signoff run signoff/orceq.toml --only spec` of the circuit at commit 99feea4, except the power rows, which come from `signoff sim signoff/orceq.toml power` at the three corners at commit 7dc9576 (same circuit). The model row compares the Verilog-A model with those transistors. A row that is not met stands in signoff/pending with its best figure and reason, and CI prints that list.

| Row | Limit | tt | slow | fast | View | Bench |
|---|---|---|---|---|---|---|
| Inner PAM5 eye, 200 symbols after 100 m | ≥ 30% | 59.0% | 56.5% | 59.7% | extracted | eye |
| Flatness, cable and equalizer, 1 to 62.5 MHz | ≤ ±1.5 dB | ±0.44 dB | ±0.49 dB | ±0.35 dB | extracted | response |
| Boost at k code 7, stage 1 / 2 / 3 | ≥ 9 dB | 9.65 / 11.31 / 9.46 dB | 9.71 / 11.22 / 9.31 dB | 9.63 / 11.38 / 9.56 dB | extracted | response |
| Differential phase margin, worst stage and k code | ≥ 45° | 57.0° | 57.1° | 58.9° | extracted | stability |
| Common-mode phase margin, worst stage | ≥ 45° | 52.1° | 54.5° | 49.0° | extracted | stability |
| wp1 error after trim, worst over k codes 1 to 7, stage 1 / 2 / 3 | ±5% | −1.1 / −1.0 / −1.2% | +1.1 / +1.3 / +1.1% | −0.4 / −0.2 / +0.3% | schematic | trim |
| wp1 error over 10 fixed-seed mismatch samples, worst stage | ±5% | −1.7 to +1.7% | | | schematic | trim |
| Wake-up to 1%, 0.25 V differential input, after 20 ns, worst and 30 µs sleeps | ≤ 500 ns | 171.7 ns | 184.5 ns | 161.6 ns | extracted | power |
| Power-down current, clock running | ≤ 5 µA | 0.95 µA | 0.63 µA | 3.41 µA | extracted | power |
| Active power (row at tt) | ≤ 20 mW | 7.77 mW | 5.05 mW | 13.28 mW | extracted | power |
| Held against active common mode over a 30 µs sleep (project row) | ≤ 20 mV | 11.3 mV | **26.0 mV** | **74.8 mV** | extracted | power |
| Reference start-up after a ramp and after pd | ≤ 300 ns | 19.0 ns | 31.3 ns | 12.4 ns | schematic | startup |
| Model against transistors, gain at 62.5 MHz | ≤ 1 dB | 0.03 dB | 0.04 dB | 0.06 dB | extracted | model |
| HD3, 0.5 Vppd at 10 MHz (stretch) | ≤ −45 dBc | −60.0 dBc | −54.4 dBc | −61.7 dBc | extracted | linearity |
| Logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | RTL and gate level | logic |
| Flow violations; setup and hold slack, slow and fast library | 0; ≥ 0 | 0; 5.10, 0.44, 5.87, 0.19 ns | | | flow | flow |

The drawn block has its own configuration, signoff/orceq_opamp.toml: DRC clean and LVS matched for opamp (179.5 × 52.7 µm) and cmfb (101.7 × 39.7 µm), and the loop row, stages 2 and 3 closed around the extraction at every k code and capacitor codes 0, 16 and 31, met at the three corners with 57.0° worst at tt (`signoff run signoff/orceq_opamp.toml` at commit 043552a, SIGNOFF PASS).

The project's own rows (held common mode, closed-loop pole, op-amp budget, tail saturation, follower loop, comparator offset, code range, ±30% RC spread, drift across temperature, reset under power-down) are in signoff/orceq.toml with their limits. Three of them are not met and stand in signoff/pending: the held common mode over a sleep (26.0 mV at slow and 74.8 mV at fast against 20 mV), the settled held common mode under mismatch (23.1 mV in one of 10 samples at tt), and the input capacitance of the extracted op-amp (59.0 fF at fast against 50 fF). Outside CI, the settled held common mode also misses at the ss, 1.08 V, 85 C crossing (37.0 mV). The model's per-code agreement, its long eye and code sweep, and the logic bench's real clock gate are not built yet and are listed there too.

![Drawn op-amp (top) and CMFB (bottom)](doc/plots/layout.png)

## Setting up

You need the machine's EDA tools (ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD, Magic, Netgen, KLayout) and the IHP SG13G2 kit under `$PDK_ROOT`. The layout script draws the kit's PCells through a Python that has the klayout module, named by `$PYTHON_EXE`. Python packages come from PyPI into `build/venv`.

Run the main job, the equalized eye at the typical corner:

    make eye

Pass the tests (this is what CI calls):

    make test

`bash .ci/run` builds everything, runs the tests and then the sign-off.

## Sign-off

The project needs `signoff`, the machine's sign-off command. It runs the benches in signoff/orceq.toml at the typical, slow and fast corners and holds each figure to the limits in signoff/orceq.limits.toml, a copy of the locked limits. signoff/orceq_opamp.toml checks the drawn op-amp and CMFB (DRC, LVS and the loop row on their extraction) against signoff/orceq_opamp.limits.toml. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Run one bench at one corner while you work:

    make sim BENCH=trim CORNER=slow

The crossings of the specification's ranges (slow and hot, fast and cold, fast at low supply, passives against process) are a make target outside CI, and their figures are recorded in doc/notes/crossings.md:

    make crossings
