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

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | receive pair after the 100 Ohm termination |
| outp, outn | output | equalized output to the ADC, 0.5 pF load each |
| vcm | output | common-mode reference for the termination centre tap |
| clk | input | 125 MHz clock |
| rst_n | input | active-low reset, releasing it starts calibration |
| pd | input | power-down, active high |
| k1_0..k1_2, k2_0..k2_2, k3_0..k3_2 | input | boost code of each stage |
| code_0..code_4 | output | calibrated capacitor code |
| cal_done | output | calibration finished |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |

## Results

Every row of the specification is judged by `signoff run signoff/orceq.toml`. A row that is not met yet is listed in signoff/pending with its best figure and reason, and CI prints that list.

| Row | Limit | Figure | Source |
|---|---|---|---|
| all rows | see the specification | not measured yet | |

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
