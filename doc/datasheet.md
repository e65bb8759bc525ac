# Orceq receive equalizer

Orceq restores the loss of 100 m of CAT5 ahead of the ADC of a 1000BASE-T receiver, so the PAM5 eye at 125 Mbaud is open without a digital FFE. It is a hard macro on IHP SG13G2 built from 1.2 V sg13_lv devices, rppd and rhigh resistors and cap_cmim capacitors, and it draws a few microamps in power-down.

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

While pd is high the op-amps, the reference core and the vcm follower are off, and the clock stops at the NAND2 on the clk pin. Hold switches tie every stage output and every series-capacitor node to vcm, which then comes from the micropower Vgs replica through a transmission gate. The op-amp output devices sit on head and foot switches that are joined in power-down, and strong pull-ups shut the output PMOS devices before the charge on their head node reaches the outputs. When pd falls the reference restarts within about 30 ns (startup bench) and the stages settle to the held code's response, with no new search.

The held common mode is allowed 20 mV from the active one, a limit derived from the wake-up row. A common-mode error on the series-capacitor nodes decays with RT·C after pd falls, which is 40 ns in stage 1. Mismatch converts a few percent of it into a differential error, and 10% of 20 mV is 2 mV, which stays inside the 1% band (2.5 mV) that the wake-up row uses for a 0.25 V input. A larger error would add its own decay to the wake-up time.

Settled, the held nodes sit within 1.0, 9.9 and 10.5 mV of the active common mode at tt, slow and fast (holdcm bench, DC operating points, in the signoff run at commit 99feea4, extracted). Through a sleep they do not yet meet the limit at slow and fast: in the power bench at commit 7dc9576 (extracted), the held common mode falls by 46 to 49 mV within 50 ns of pd rising at fast and returns only through the Vgs replica, whose output resistance is about 170 kOhm, over tens of microseconds. Wake-up still meets its row after a 20 ns sleep, after the sleep whose held state is worst, and after 30 µs. Both held rows stand in signoff/pending.

## Characteristics

The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C, resistors and capacitors wcs) and fast (ff, 1.32 V, 85 C, bcs). The view column gives what was simulated: "extracted" is the drawn op-amp and CMFB of stages 2 and 3 from their extraction inside the schematic of everything else (estimated wire loads, no other layout), and "schematic" is transistor netlists alone. Figures come from one `signoff run signoff/orceq.toml --only spec` at commit 99feea4; the power rows come from `signoff sim signoff/orceq.toml power` at commit 7dc9576, with the same circuit.

| Parameter | Condition | tt | slow | fast | View | Bench |
|---|---|---|---|---|---|---|
| Calibrated capacitor code | power-on | 12 | 4 | 21 | schematic | trim |
| wp1 error after trim, stage 1 / 2 / 3 | worst over k codes 1 to 7 | −1.1 / −1.0 / −1.2% | +1.1 / +1.3 / +1.1% | −0.4 / −0.2 / +0.3% | schematic | trim |
| wp1 drift, calibrated at one end of 0 to 85 C | every k code, code held | −2.5 to +2.2% | −1.4 to +1.3% | −2.3 to +2.1% | schematic | trim_drift |
| Calibrated code with rppd scaled by 0.7 / 1.3 | tt | 29 / 2 | | | schematic | trim |
| Flatness of cable and equalizer | 1 to 62.5 MHz, calibrated | ±0.44 dB | ±0.49 dB | ±0.35 dB | extracted | response |
| Boost at k code 7, stage 1 / 2 / 3 | loaded by the next stage | 9.65 / 11.31 / 9.46 dB | 9.71 / 11.22 / 9.31 dB | 9.63 / 11.38 / 9.56 dB | extracted | response |
| Inner PAM5 eye | 200 symbols, best phase | 59.0% | 56.5% | 59.7% | extracted | eye |
| Active power | after calibration | 7.77 mW | 5.05 mW | 13.28 mW | extracted | power |
| Power-down current | clock running | 0.95 µA | 0.63 µA | 3.41 µA | extracted | power |
| Wake-up to 1% | 0.25 V differential input, worst sleep | 171.7 ns | 184.5 ns | 161.6 ns | extracted | power |
| Held against active common mode | largest over a 30 µs sleep | 11.3 mV | **26.0 mV** | **74.8 mV** | extracted | power |
| Held against active common mode, settled | DC | 1.0 mV | 9.9 mV | 10.5 mV | extracted | holdcm |
| Differential phase margin | every stage and k code | 57.0° | 57.1° | 58.9° | extracted | stability |
| Common-mode phase margin | every stage | 52.1° | 54.5° | 49.0° | extracted | stability |
| Closed-loop pole wt/NG over 2·wp1 | every stage and code | 1.34 | 1.06 | 1.81 | extracted | stability |
| vcm follower phase margin | equalizer on vcm | 51.2° | 57.1° | 49.6° | extracted | follower |
| Op-amp \|A\|·f at 200 MHz | stage-2 and stage-3 loads | 2.71 GHz | 2.13 GHz | 3.69 GHz | extracted | opamp_ol |
| Op-amp DC gain | lowest stage | 36.8 dB | 38.2 dB | 36.3 dB | extracted | opamp_ol |
| Op-amp input capacitance | per side, largest stage | 55.5 fF | 53.2 fF | 59.0 fF | extracted | opamp_ol |
| Tail Vds − Vdsat | lowest tail | 61 mV | 22 mV | 99 mV | extracted | opamp_ol |
| Comparator input offset | calibrator's loads | 0.40 mV | 0.30 mV | 0.55 mV | schematic | comparator |
| HD3 | 0.5 Vppd at 10 MHz | −60.0 dBc | −54.4 dBc | −61.7 dBc | extracted | linearity |

The input capacitance of the extracted op-amp is above its 50 fF budget (44 to 47 fF on the schematic), because the drawn cell's input wiring adds 8 to 14 fF a side. Cf of stages 2 and 3 is 62 fF to match it. That row stands in signoff/pending.

## Layout

The op-amp and CMFB of stages 2 and 3 are drawn by layout/draw.py from the kit's PCells (`make layout`, into build/layout). Each is its own cell with no parameters, so the common-mode loop can still be opened between them. The input pairs are common-centroid with dummies, the mirrors and the CMFB pair are interdigitated, and the Miller capacitors and nulling resistors sit symmetric about the centre line. `signoff run signoff/orceq_opamp.toml` checks DRC and LVS and closes the stage-2 and stage-3 networks around the extraction at every k code and capacitor codes 0, 16 and 31 (worst loop margin 57.0° at tt, 57.1° at slow and 59.0° at fast, run at commit 043552a).

| Cell | Size | Devices (schematic) |
|---|---|---|
| opamp | 179.5 × 52.7 µm | 26 |
| cmfb | 101.7 × 39.7 µm | 14 |

![Drawn op-amp and CMFB](plots/layout.png)

![Cable and equalizer response at tt, and each stage at its top k code](plots/response.png)

![Eye at tt after 100 m of CAT5](plots/eye.png)

The response and eye plots are drawn by tools/plots.py from the run folders of the response and eye benches at tt of the `signoff run signoff/orceq.toml --only spec` at commit 99feea4 (extracted op-amp and CMFB). The layout plot is drawn by layout/plot.py (`make layout-plot`).
