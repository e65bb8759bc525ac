# Orceq receive equalizer

Orceq restores the loss of 100 m of CAT5 ahead of the ADC of a 1000BASE-T receiver, so the PAM5 eye at 125 Mbaud is open without a digital FFE. It is a hard macro on IHP SG13G2 built from 1.2 V sg13_lv devices, rppd and rhigh resistors and cap_cmim capacitors, and it draws about a microamp in power-down.

## Design

Three inverting stages are cascaded. Each stage is a fully differential two-stage Miller op-amp with an input resistor R_I and a T-network feedback of Ra and Rb. The T node carries a shunt branch of RT in series with a capacitor C to vss, so the gain is unity at DC and k = 1 + (Ra||Rb)/RT above the boost pole wp1 = 1/(RT·C), with its zero at wp1/k. A lead capacitor Cf at each summing node keeps the loop stable at every code.

The shunt branch is built from three binary-weighted unit branches with the same time constant, so the 3-bit k code of a stage sets its boost and leaves wp1 where it is. Every capacitor is a fixed part plus five binary segments, and one 5-bit capacitor code, shared by every stage and the replica, sets all of them. All switches sit on capacitor bottom plates, so no switch is in series with the signal at the common-mode level.

| Stage | wp1 | R_I | Ra, Rb | RT unit | k per code step | k at code 7 |
|---|---|---|---|---|---|---|
| 1 | 4 MHz | 16 kOhm | 8, 8 kOhm | 11.43 kOhm | 0.35 | 3.45 |
| 2 | 90 MHz | 4 kOhm | 2.8, 1.2 kOhm | 1.68 kOhm | 0.5 | 4.5 |
| 3 | 120 MHz | 4 kOhm | 2.8, 1.2 kOhm | 2.333 kOhm | 0.36 | 3.52 |

For 100 m of CAT5 use k codes 2, 7 and 2 in stages 1, 2 and 3.

A constant-gm reference on rppd biases every op-amp, so the op-amp bandwidth tracks the resistors. A follower drives vcm from an NMOS Vgs replica while the macro is active. The same replica stays on in power-down and holds the stage outputs and the series-capacitor nodes at the active common mode.

## Calibration

At power-on a successive-approximation search sets the capacitor code against a replica RC built from the same rppd and cap_cmim units. The search starts 40 clocks after rst_n is released with pd low. Each bit takes four clocks: the replica capacitor is reset, charged from vdd for exactly one clock period, and compared with a fixed ratio of vdd. A capacitor voltage above the threshold means that RC is short, so the trial bit is kept. The threshold is shifted by half a code step, so the search rounds. cal_done rises one clock after the last bit, about 61 clocks after the release, and the NAND2 at the clock pin then stops the clock inside the macro.

The code is held through power-down, and only rst_n starts a new search. A pd pulse during a search returns the logic to its wait with the code cleared.

## Ports

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | receive pair after the 100 Ohm termination |
| outp, outn | output | equalized output to the ADC, 0.5 pF load each |
| vcm | output | common-mode reference for the termination centre tap |
| clk | input | 125 MHz clock |
| rst_n | input | active-low reset, releasing it starts calibration |
| pd | input | power-down, active high |
| k1_0..k1_2, k2_0..k2_2, k3_0..k3_2 | input | boost code of each stage, LSB first |
| code_0..code_4 | output | calibrated capacitor code, LSB first |
| cal_done | output | calibration finished |
| vdd, vss | supply | 1.2 V nominal, 1.08 to 1.32 V |
