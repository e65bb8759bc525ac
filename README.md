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

Every row of the specification is judged by `signoff run signoff/orceq.toml` at the typical (tt, 1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs) corners. The figures below come from one `signoff sim signoff/orceq.toml` run of every bench at the three corners on the schematic (transistor netlists with estimated wire loads, no layout), with the circuit as committed. The model row compares the Verilog-A model with those schematics. A row that is not met stands in signoff/pending with its best figure and reason, and CI prints that list.

| Row | Limit | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Inner PAM5 eye, 200 symbols after 100 m | ≥ 30% | 55.2% | 56.4% | 55.9% | eye |
| Flatness, cable and equalizer, 1 to 62.5 MHz | ≤ ±1.5 dB | ±0.64 dB | ±0.85 dB | ±0.38 dB | response |
| Boost at k code 7, stage 1 / 2 / 3 | ≥ 9 dB | 9.75 / 11.41 / 9.54 dB | 10.12 / 11.47 / 9.50 dB | 9.57 / 11.38 / 9.58 dB | response |
| Differential phase margin, worst stage and k code | ≥ 45° | 77.0° | 76.2° | 80.6° | stability |
| Common-mode phase margin, worst stage | ≥ 45° | 60.3° | 62.9° | 55.5° | stability |
| wp1 error after trim, stage 1 / 2 / 3 | ±5% | 0.0 / −0.1 / −0.2% | 0.0 / −0.9 / −1.3% | +0.4 / +1.1 / +1.4% | trim |
| wp1 error over 10 fixed-seed mismatch samples, worst stage | ±5% | −0.5 to +2.1% | −1.5 to +2.6% | −1.4 to +2.8% | trim |
| Wake-up to 1%, 0.25 V differential input | ≤ 500 ns | 165 ns | 177 ns | 158 ns | power |
| Power-down current, clock running | ≤ 5 µA | 0.95 µA | 0.62 µA | 3.23 µA | power |
| Active power (row at tt) | ≤ 20 mW | 9.1 mW | 6.1 mW | 14.9 mW | power |
| Held against active common mode (project row) | ≤ 20 mV | 12.1 mV | **21.8 mV** | 19.1 mV | power |
| Reference start-up after a ramp and after pd | ≤ 300 ns | 19 ns | 32 ns | 12 ns | startup |
| Model against transistors, gain at 62.5 MHz | ≤ 1 dB | 0.02 dB | 0.12 dB | 0.03 dB | model |
| HD3, 0.5 Vppd at 10 MHz (stretch) | ≤ −45 dBc | −59.7 dBc | −53.9 dBc | −60.6 dBc | linearity |
| Logic bench failures; unknown outputs after reset | 0; 0 | 0; 0 | | | logic |
| Flow violations; setup and hold slack, slow and fast library | 0; ≥ 0 | 0; 5.10, 0.44, 5.87, 0.19 ns | | | flow |

The held common-mode row, a row of this project's own, misses at slow by 1.8 mV and stands in signoff/pending. The layout of the op-amp and CMFB, its planted fault, the trim runs across temperature and the crossing runs are not built yet and are listed there too.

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
