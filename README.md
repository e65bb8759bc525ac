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

Every row of the specification is judged by `signoff run signoff/orceq.toml` at the typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs) corners. The figures below come from `signoff sim signoff/orceq.toml BENCH --corner CORNER` runs on the schematic (transistor netlists with estimated wire loads, no layout), and the model row compares the Verilog-A model with those schematics. A row that is not met stands in signoff/pending with its best figure and reason, and CI prints that list.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Inner PAM5 eye, 200 symbols after 100 m | ≥ 30% | 55.1% | 60.1% | 56.2% | eye |
| Flatness, cable and equalizer, 1 to 62.5 MHz | ≤ ±1.5 dB | 1.49 dB | 0.86 dB | 0.36 dB | response |
| Boost at the top k code, stage 1 / 2 / 3 | ≥ 9 dB | 10.2 / 11.5 / 9.5 dB | 10.1 / 11.3 / 9.4 dB | 9.9 / 11.3 / 9.5 dB | response |
| Differential phase margin, every stage and k code | ≥ 45° | 77.0° | 76.2° | 80.6° | stability |
| Common-mode phase margin, every stage | ≥ 45° | 60.3° | 63.0° | 55.5° | stability |
| wp1 error after trim, stage 1 / 2 / 3 | ±5% | 0.0 / −0.1 / −0.2% | 0.0 / −0.9 / −1.3% | +0.4 / +1.1 / +1.4% | trim |
| wp1 error, 10 fixed-seed mismatch samples | ±5% | −2.1 to +2.1% | | | trim |
| Wake-up to 1%, 0.25 V differential input | ≤ 500 ns | 165 ns | | | power |
| Power-down current | ≤ 5 µA | 0.95 µA | | | power |
| Active power | ≤ 20 mW | 9.1 mW | | | power |
| Held against active common mode (project row) | ≤ 20 mV | 13.3 mV | | | power |
| Reference start-up after ramp and pd release | ≤ 300 ns | 19 ns | 31 ns | 13 ns | startup |
| Model against transistors, gain at 62.5 MHz | ≤ 1 dB | 0.06 dB | 0.12 dB | 0.02 dB | model |
| HD3, 0.5 Vppd at 10 MHz (stretch) | ≤ −45 dBc | −59.7 dBc | | | linearity |
| Logic bench failures, unknown outputs after reset | 0 | 0, 0 | | | logic |
| Flow violations; setup and hold slack at slow and fast | 0; ≥ 0 | 0; 5.10, 0.44, 5.87, 0.19 ns | | | flow |

Empty cells were not run by the time of writing; CI runs every row at every corner that it names. Some figures were taken before later changes to other blocks: flatness and boost at tt and the wp1 rows before the op-amp power-down switches and the quarter-size stage-1 op-amp, the eye at slow and fast before those as well. The CI run of `signoff run` holds the current figures in build/signoff/orceq/report.json and spec/table.md.

## Setting up

You need the machine's EDA tools (ngspice 45, Icarus Verilog, OpenVAF, Yosys, OpenROAD) and the IHP SG13G2 kit under `$PDK_ROOT`. Python packages come from PyPI into `build/venv`.

Run the main job, the equalized eye at the typical corner:

    make eye

Pass the tests (this is what CI calls):

    make test

`bash .ci/run` builds everything, runs the tests and then the sign-off.

## Sign-off

The project needs `signoff`, the machine's sign-off command. It runs the benches in signoff/orceq.toml at the typical, slow and fast corners and holds each figure to the limits in signoff/orceq.limits.toml, a copy of the locked limits. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Run one bench at one corner while you work:

    make sim BENCH=trim CORNER=slow
