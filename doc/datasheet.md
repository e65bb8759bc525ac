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

The code is held through power-down, and only rst_n starts a new search. A pd pulse during a search returns the logic to its wait, and the search starts again from the top bit once pd is low for 40 clocks.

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

## Power-down

While pd is high the op-amps, the reference core and the vcm follower are off, and the clock stops at the NAND2 on the clk pin. Hold switches tie every stage output and every series-capacitor node to vcm, which then comes from the micropower Vgs replica through a transmission gate. The op-amp output devices sit on head and foot switches that are joined in power-down, so the off devices leak almost nothing into the held nodes. When pd falls the reference restarts within about 30 ns (startup bench, schematic) and the stages settle to the held code's response, with no new search.

The held common mode is allowed 20 mV from the active one, a limit derived from the wake-up row. A common-mode error on the series-capacitor nodes decays with RT·C after pd falls, which is 40 ns in stage 1. Mismatch converts a few percent of it into a differential error, and 10% of 20 mV is 2 mV, which stays inside the 1% band (2.5 mV) that the wake-up row uses for a 0.25 V input. A larger error would add its own decay to the wake-up time.

## Characteristics

Figures are from one `signoff sim signoff/orceq.toml` run of every bench at the three corners on the schematic (transistor netlists with estimated wire loads, no layout). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs).

| Parameter | Condition | tt | slow | fast | Bench |
|---|---|---|---|---|---|
| Calibrated capacitor code | power-on | 11 | 3 | 21 | trim |
| wp1 error after trim, stage 1 / 2 / 3 | 100 m k codes | 0.0 / −0.1 / −0.2% | 0.0 / −0.9 / −1.3% | +0.4 / +1.1 / +1.4% | trim |
| Flatness of cable and equalizer | 1 to 62.5 MHz, calibrated | ±0.64 dB | ±0.85 dB | ±0.38 dB | response |
| Boost at k code 7, stage 1 / 2 / 3 | loaded by the next stage | 9.75 / 11.41 / 9.54 dB | 10.12 / 11.47 / 9.50 dB | 9.57 / 11.38 / 9.58 dB | response |
| Inner PAM5 eye | 200 symbols, best phase | 55.2% | 56.4% | 55.9% | eye |
| Active power | after calibration | 9.1 mW | 6.1 mW | 14.9 mW | power |
| Power-down current | clock running | 0.95 µA | 0.62 µA | 3.23 µA | power |
| Wake-up to 1% | 0.25 V differential input | 165 ns | 177 ns | 158 ns | power |
| Held against active common mode | 30 µs sleep | 12.1 mV | 21.8 mV | 19.1 mV | power |
| Op-amp \|A\|·f at 200 MHz | stage-3 load | 2.52 GHz | 2.07 GHz | 3.26 GHz | opamp_ol |
| Op-amp DC gain | stage-3 load | 42.3 dB | 45.4 dB | 40.4 dB | opamp_ol |
| Op-amp input capacitance | per side | 46 fF | 45 fF | 49 fF | opamp_ol |
| HD3 | 0.5 Vppd at 10 MHz | −59.7 dBc | −53.9 dBc | −60.6 dBc | linearity |

The held common mode misses its 20 mV limit at slow, because the quarter-size stage-1 op-amp holds its active output common mode 17 mV below vcm there.

![Cable and equalizer response at tt, and each stage at its top k code](plots/response.png)

![Eye at tt after 100 m of CAT5](plots/eye.png)

The plots are drawn by tools/plots.py from the run folders of the response and eye benches at tt (schematic).
