# Op-amp and CMFB design notes

Figures in the sections up to Power-down come from the named `signoff sim` benches and plain ngspice operating points of the first cut, all on the schematic (transistor netlists with estimated wire loads, no layout). The section on the cells without a size parameter gives the present figures and names its runs.

The op-amp is a two-stage Miller amplifier with an NMOS input pair, PMOS loads driven by the CMFB (cmc), PMOS common-source outputs and NMOS output sinks. The CMFB senses the outputs through 40 kOhm rhigh resistors and drives the first-stage loads through a diode mirror.

The first cut gave both subcircuits a size parameter (1 for stages 2 and 3, 0.27 for stage 1). They are now four cells without parameters, described in the last section.

In power-down a PMOS head switch sits between vdd and the output PMOS sources, and an NMOS foot switch between vss and the sources of the output sinks, the tail, the bleeders and the bias diode. A small transmission gate joins head and foot in power-down. The CMFB has its own foot switch under its tail and diode.

## Figures

Run `signoff sim signoff/orceq.toml opamp_ol --corner tt` (also slow and fast) for the open-loop figures, and `signoff sim signoff/orceq.toml stability --corner tt` for the loop margins. The open-loop bench uses the stage-3 network at k code 0 with 0.5 pF per side.

| Figure | tt | slow | fast | Budget |
|---|---|---|---|---|
| \|A\|·f at 200 MHz (GHz) | 2.52 | 2.07 | 3.26 | ≥ 2.0 at slow, about 2.4 at tt |
| \|A\| = 1 crossing (GHz) | 1.74 | 1.47 | 2.20 | printed only |
| DC gain with the stage-3 load (dB) | 42.3 | 45.4 | 40.4 | ≥ 30 |
| own phase margin at NG 2 (deg) | 76.8 | 76.1 | 80.5 | ≥ 60 |
| input capacitance per side (fF) | 46.4 | 45.0 | 48.7 | ≤ 50 |
| input-pair tail Vds above the foot (V) | 0.195 | 0.135 | 0.279 | printed only |
| head switch drop (mV) | 21.5 | 22.1 | 23.8 | printed only |
| foot switch rise (mV) | 11.6 | 10.5 | 17.6 | printed only |
| op-amp and CMFB current with both bias inputs (mA) | 3.35 | 2.55 | 4.91 | ≤ 3.5 at tt |
| worst differential margin, every stage and code (deg) | 77.0 | 76.2 | 80.6 | ≥ 45 |
| worst common-mode margin, every stage (deg) | 60.3 | 63.0 | 55.5 | ≥ 45 |
| stage 1 (size 0.27) worst wt/NG against 2·wp1 = 8 MHz | 176 | 133 | 252 | printed only |

Equalizer supply current at typical with stage 1 at size 0.27: 7.6 mA (10.3 mA with every stage at size 1). At slow the closed-loop pole wt/NG at the top k code is 187 MHz in stage 2 (2·wp1 = 180 MHz) and 246 MHz in stage 3 (240 MHz), so both stages clear it with little room.

The table comes from the opamp_ol and stability benches at tt, slow and fast at commit 99b4d6f, on the schematic. The closed-loop pole figures at slow come from the stability bench at slow at commit 6fe0269 (text written at 781cd6b), and the equalizer supply currents are a run not recorded, written at 99b4d6f.

## Stability bench

The stage netlist is split into `stage_network` (input resistors, T-network, k banks, Cf, holds, wire loads) and `stage`, which adds the op-amp and CMFB. The stability bench builds each stage from `stage_network`, `opamp` and `cmfb` with the loop opened between the op-amp outputs and the network, and injects voltage and current there (Middlebrook double injection), differentially and in common mode. Stage 1 is loaded by a full stage 2, stage 2 by a full stage 3, and stage 3 by 0.5 pF per side. All three stages run in one circuit and share the four analyses of each code setting.

The margin is the angle between the loop gain and −180° at each 0 dB crossing, taken at the worse crossing. The common-mode loop gain can rise in phase before its crossing (see below), so the phase is wrapped to ±180° before this is read.

## Failures met and their fixes

**Supply current over budget (4.15 mA).** The output sinks mirror a diode at 0.33 V onto a drain at 0.68 V, and channel-length modulation made 1.78 mA out of a nominal 1.2 mA. The sinks were narrowed to 44 times the diode, which gives 1.23 mA at tt.

**|A|·f at 200 MHz of 1.54 GHz.** The xm6 overlap capacitance and the x1 node add about 100 fF to the 200 fF Miller capacitor. Cc is now 85 fF, which gives 2.47 GHz at tt and 2.06 GHz at slow with the own margin still at 76 degrees.

**Latch with both outputs low at slow.** With the outputs near vss, the summing nodes sit near 0.35 V and the input pair and the CMFB pair are both cut off, so nothing pulls x1 down. A fixed 55 µA sink on each x1 node lets the loads (turned off by the CMFB) hand x1 to the sinks, which turns the outputs back on.

**Common-mode margin of 33 to 46 degrees.** Three paths were found. The output sinks share their gate with the tail and the bias diode, so the output common mode reached the tail current through their Cgd. The input pair's tail sits at the edge of saturation (0.13 V at slow), so the input common mode, which is half the output common mode through the network, modulates the tail current in the positive sense. And the CMFB loop crossed near 1 GHz, close to the cmc pole. The fix is a 5 kOhm rppd resistor between the bias diode and the output sink gates, the CMFB diode current raised to 120 µA so the cmc pole moves up, and a CMFB pair of 8 µm. The resistor leaves the sink gates free above about 20 MHz, where they follow the output common mode through Cgd and damp it. Differential signals cancel on the shared gate. A capacitor on cmc was tried and made the margin worse (5 degrees), because the positive tail path then dominates.

**Common-mode offset of up to 105 mV at fast.** A CMFB pair with a lower gain (4 µm by 0.5 µm) left the mirrors' systematic imbalance uncorrected. The 8 µm pair keeps the output common mode within 5 to 18 mV of vcm across the corners.

The figures before each of these five fixes come from the opamp_ol and stability benches on intermediate circuits of the rework that were not committed, and the figures after them from the same benches at commit 6fe0269, all on the schematic (text written at 781cd6b).

**Held common mode pulled down in power-down.** With pd high the off output sinks (176 µm at L = 0.5 µm, gate at 0 V) leaked about 3 µA each out of the held outputs at fast, against 0.26 µA into them from the off output PMOS. The 170 kOhm generator then held vcm at 31 mV, and the op-amp tails and the CMFB tail (also L = 0.5 µm, the kit's leakiest length) drew 7.3 µA more from vdd. A plain stack (head and foot switches, off) cut the net leakage to 0.11 µA, still about 19 mV at fast, because the off head switch leaves its node only 38 mV below vdd. Joining head and foot in power-down puts both near 0.72 V, so each off output device sees its gate about 0.6 V beyond cut-off: the net leakage into the held nodes is 3 nA at fast. These are plain operating points of the reference and equalizer with pd high, on the schematic before and at commit 96c867c, which were not committed.

**Stage 2 at size 0.48 short of its closed-loop bandwidth.** Scaling the whole op-amp to 1.6 mA keeps gm1/Cc, but the second stage then gains less into stage 3's input, so |A|·f at 200 MHz fell to 1.46 GHz and wt/NG at the top k code to 130 MHz at slow (166 MHz at typical) against 2·wp1 = 180 MHz. Stage 2 is back at size 1; a smaller stage 2 needs the output stage kept at full size with a smaller first stage. These figures come from the opamp_ol and stability benches with stage 2 at size 0.48, a circuit that was not committed, run before commit 99b4d6f.

## Power-down

Plain operating points with pd high and low, reference and vcm generator with the full equalizer (every stage's outputs, series-capacitor nodes and k-bank nodes held), k at code 0b101/0b100/0b010, capacitor code 0. They ran on the schematic of commit 99b4d6f and were not committed or rerun.

| Figure | tt | slow | fast |
|---|---|---|---|
| held vcm with the equalizer (V) | 0.7392 | 0.7321 | 0.7317 |
| held vcm, reference block alone (V) | 0.7392 | 0.7321 | 0.7313 |
| active vcm (V) | 0.7364 | 0.7277 | 0.7733 |
| supply current in power-down, reference and equalizer (µA) | 0.92 | 0.63 | 2.45 |
| supply current in power-down, reference alone (µA) | 0.91 | 0.63 | 1.34 |

Every held node sits within 1 µV of vcm. At fast the held vcm is 41 mV below the active one even with the reference block alone: in power-down the vcm follower's off sink (20 µm at L = 0.5 µm) leaks 0.27 µA out of vcm into the generator.

## Open points of the first cut

- The current is 4.69 mA at fast (opamp_ol at fast at commit 6fe0269), because the constant-gm reference gives more current there. The budget is set at typical only.
- The linear output swing has no bench yet. A DC sweep of a full stage 3 at k code 0 into 0.5 pF per side, run once outside signoff and not committed (before commit f27b600), showed the incremental gain falling from 0.983 at zero to 0.978 at ±0.3 V per side at tt, and from 0.986 to 0.976 at slow. The output PMOS Vsd at the swing peak is not printed yet.
- Stage 2 still uses the stage-3 size (see the failures above).
- At k code 0 the k bank still loads the T node with about 0.3 pF through RT, because each floating bottom plate carries the branch switch's drain junction and the enabled segment switches' gate capacitance. The feedback factor of stage 3 falls from 0.5 to about 0.26 at 300 MHz, which lowers the loop crossover and the closed-loop bandwidth at code 0 (run not recorded, written at 781cd6b).

**Held common mode 21.8 mV from the active one at slow (first cut).** The power bench (schematic, 30 µs sleep) reads the held common mode 12.1, 21.8 and 19.1 mV from the active one at tt, slow and fast, against the project's 20 mV (the schematic sweep of commit 776cdf7). In power-down every node sits at the generator's voltage, but while active the quarter-size stage-1 op-amp holds its output common mode 17 mV below vcm at slow, because its scaled CMFB leaves more systematic offset, and the vcm follower adds 4.6 mV. Moving the follower's mirror onto its head switch took the figure from 23.0 to 21.8 mV. The stage-1 and follower offsets and the 23.0 mV before commit 24dfd11 are a run not recorded, written at 8f6c9be. The remaining step is a stage-1 CMFB kept at full gain while the op-amp is scaled, or a larger stage-1 size; the row stays in signoff/pending until then.

## Cells without a size parameter

The size parameter multiplied each finger's width with a fixed finger count, so at 0.27 the stage-1 mirrors no longer had the ratio of their total widths, and a drawn cell's extraction takes no parameter. The op-amp and CMFB are now four cells: opamp and cmfb at full size for stages 2 and 3, and opamp_q and cmfb_q at a quarter for stage 1. In the full cells every device that mirrors a bias diode is built from that diode's unit finger (4 µm at 0.5 µm in the op-amp, 2 µm in the CMFB). The quarter cells are sized by hand on a 2 µm finger. The CMFB pair runs at the input pair's current density (24 µm by 0.19 µm, 4.6 µm² a device), so vcm leaves both tails the same room.

The cell split moved three figures, each mended as follows.

**Output common-mode offset across the corners.** With the CMFB half-tail at 5 bias units against a load demand of about 5.2, the output common mode sat 15 mV below vcm at slow and 17 mV above it at fast, because the cross-coupled pair (at 0.2 µm) did not track the output devices (at 0.13 µm) that set its current (holdcm bench at slow and fast at commit 68659f7, schematic). The pair is now at the output devices' length, and the CMFB tail at 10.5 units (21 fingers of 2 µm on a diode of two). The holdcm bench gives −4.9 to +10.1 mV over the three corners.

**|A|·f at 200 MHz of 1.67 GHz at slow.** The tail's unit fingers now match the diode's, which lowered the tail current that the wider fingers of the first cut had carried. The Miller capacitor was recut from 85 to 45 fF, which gives 2.13 GHz at slow and raised the own margin, since the nulling zero moves with it. The 1.67 GHz comes from opamp_ol at slow on the circuit of commit 68659f7 (schematic), and the 2.13 GHz from the table below.

**Differential margin of 49.4° at k code 0 in stage 3.** Two changes met here. The k bank's disabled load fell (R28), which had acted as a lag on the T node, and the extraction adds 8 to 14 fF of input capacitance a side. Cf of stages 2 and 3 was raised from 50 to 62 fF to match the new input capacitance at code 0, which gives 57.0° worst (stability bench at tt in the run at commit 99feea4 named below). The 49.4° and the 8 to 14 fF are a run not recorded, written at 043552a.

**Held common mode kicked at power-down.** When pd rose, the head node (about 0.5 pF at vdd) emptied through the output PMOS devices into the held outputs before the 1 µm pull-ups had shut them. The power bench at tt read the held nodes 24 to 31 mV from their active level between 10 ns and 2 µs into the sleep (`signoff sim` at commit 28cfe14, extracted view not yet in use). Pull-ups of 12 µm (3 µm in the quarter cell) shut the outputs first, and the same bench reads 6 to 8 mV at 50 ns and 11.3 mV at most over the sleep (`signoff sim` at commit 7dc9576, extracted op-amp and CMFB). A pull-down on the output sinks' gate changed nothing in a probe transient of the equalizer alone (not committed, run before commit 6e8d621). At fast the power bench at 7dc9576 reads the held nodes 46 to 49 mV low 50 ns after pd rises, 71 to 73 mV low at 8.7 µs and 29 to 32 mV low at the end of the sleep. The Vgs replica, about 170 kOhm, is the only path back. Probe transients of the equalizer alone (not committed, run before commit 6e8d621, view not recorded) put part of it on the first sleep after power-on: the floating bottom plates of the off capacitors, charged by the supply ramp, discharge through their switches' leakage over tens of microseconds at 85 C, and after 100 µs of active time the same sleep read 24 mV low at its end instead of 68 mV. This is open (signoff/pending, held_cm).

| Figure (extracted op-amp and CMFB) | tt | slow | fast |
|---|---|---|---|
| \|A\|·f at 200 MHz, stages 2 and 3 | 2.71 GHz | 2.13 GHz | 3.69 GHz |
| DC gain, lowest stage | 36.8 dB | 38.2 dB | 36.3 dB |
| input capacitance, largest stage | 55.5 fF | 53.2 fF | 59.0 fF |
| tail Vds − Vdsat, lowest | 61 mV | 22 mV | 99 mV |
| output CM offset, stage 1 / 2 / 3 | +2.8 / +2.7 / +2.7 mV | −4.3 / −4.8 / −4.9 mV | +10.1 / +9.6 / +9.6 mV |
| stage supply current, stage 1 / 2 / 3 | 0.68 / 2.74 / 2.74 mA | 0.49 / 1.98 / 1.98 mA | 1.06 / 4.26 / 4.26 mA |

These come from `signoff run signoff/orceq.toml --only spec` at commit 99feea4 (opamp_ol and holdcm benches), with the drawn op-amp and CMFB of stages 2 and 3 from their extraction and everything else from the schematic.

## CMFB with gain ahead of the cmc mirror

**Output common mode off by up to 31 mV under mismatch (R40).** The CMFB was one pair with diode loads, and its split was set by what the op-amp loads demanded. It was balanced at tt only, and the loads (26 µm at 0.13 µm) mirrored the CMFB diode (13 µm at 0.13 µm) across two cells, so the loads' demand and the mirror mismatch reached the output common mode undivided. With the 10 fixed-seed samples the stage offsets spread from −19.8 to +31.2 mV and held_dc reached 34.5 mV (fast, sample 3).

The fix gives the CMFB gain ahead of the cmc mirror. The cmc diode (xm3) now sits in the op-amp beside its loads, all at L = 0.26 µm on one finger (6.5 µm, or 3.25 µm in the quarter cell), so the layout can place the three as one common-centroid group. The CMFB's output is a current drawn from cmc by two paths in parallel:

- A fast pair (xm1 on cs, xm2 on vcm with its drain at vdd) sinks part of the diode current. It sets the common-mode loop above a few tens of MHz, as the old pair did.
- A mirror-loaded error amplifier (xm10 to xm14) drives a PMOS (xm5) at the mirror's current density, whose current is mirrored by xm6 and xm7 into cmc. It sinks the rest of the diode current, so the loads' demand and the mismatch of the mirrors are divided by its gain. Its output node carries xcz, so this path is an integrator that hands over to the fast pair below about 30 MHz.

The polarity is that of the old cell: a higher output common mode lowers cmc and raises the load current, which lowers the outputs through the output PMOS. In power-down the tails sit on the CMFB's own foot switch, eo is pulled to vdd (xmpd3), drv to vss (xmpd4) and cmc to vdd (xmpd2), so the loads, xm5 and xm7 are off. The power-down current of the holdcm bench at fast is 2.80 µA, against 2.78 µA before.

A single lag network (a resistor and capacitor on the error amplifier's output) needed about 1.6 pF for the same margin, because its resistor must keep the high-frequency gain near one. The parallel integrator needs 250 fF (54 fF in the quarter cell). The larger sense capacitors (54 fF, 63 fF in the quarter cell) make up for the second pair's gate on cs.

| Figure (schematic) | before | after |
|---|---|---|
| held_dc, 10 samples at each of tt, slow and fast | 5.7 to 34.5 mV, 11 of 30 above 20 mV | 2.1 to 13.4 mV |
| held_dc, nominal tt / slow / fast | 0.95 / 9.9 / 10.5 mV | 5.4 / 6.8 / 2.8 mV |
| stage CM offset, every sample and corner | −19.8 to +31.2 mV | −6.8 to +3.7 mV |
| stage CM offset, nominal tt / slow / fast (stage 3) | +2.7 / −4.9 / +9.6 mV | −1.4 / −1.3 / −1.3 mV |
| stage current at tt, stage 1 / 2 / 3 | 0.680 / 2.738 / 2.738 mA | 0.681 / 2.733 / 2.733 mA |
| lowest tail Vds, every sample and corner | 132.3 mV | 136.7 mV |
| worst CM margin tt / slow / fast, every stage and code | 51.95° / not run / not run | 46.7° / 45.8° / 47.2° |
| worst CM margin by stage, tt | 52.0 / 64.1 / 53.8° | 46.7 / 56.0 / 49.0° |
| worst differential margin, every corner | 64.5° at tt | 62.0° at slow |
| \|A\|·f at 200 MHz, stages 2 and 3, slow | 2.24 GHz | 2.28 GHz |
| DC gain, lowest stage, fast | 36.3 dB | 41.2 dB |
| input capacitance, largest stage, fast | 49.83 fF | 49.83 fF |
| tail Vds − Vdsat, lowest, slow | 21.8 mV | 23.1 mV |

The figures come from `signoff sim` of the holdcm (with its 10 samples), stability and opamp_ol benches on a copy of signoff/orceq.toml without the two layout keys, so every cell is the schematic. Before is commit 5a87c8e and after is commit f8a8d68. The before column of the stability bench was run at tt only, and that of opamp_ol at slow and fast only.

The common-mode margin is lower than before, and stage 1 at slow has 0.8° to spare. Probes of stage 3 at tt at k code 0 and capacitor code 16 (plain ngspice, not committed) trace it to the loads' length: the same new CMFB gave 65.2° with the loads and the cmc diode at 0.13 µm and 48.9° at 0.26 µm. Doubling the loads' width at 0.26 µm gave 42.0°, and halving it 43.1°. A larger or smaller fast tail (8 or 4 diode units against 6) and larger sense capacitors did not raise the margin.

Not run: the power, startup, response, eye and reset_pd benches and the crossings. The extraction of this netlist is covered in the next section, since the layout was redrawn for it.

## Drawn op-amp and CMFB

`make layout` draws both cells with layout/draw.py from circuit/opamp.spice and circuit/cmfb.spice, so a changed size needs no edit of the script. Each cell has two rows of kit PCells, NMOS below and PMOS above, and a Metal4 channel between them. Every device jogs to its track on Metal3 (bottom row) or Metal5 (top row). The placement table at the top of the script names each row's devices from left to right.

The op-amp is drawn about a common centre:

- The input pair (xm1, xm2) is one 10-finger device with ABBA units of two fingers and a dummy finger at each end, so every input finger has a neighbour on the same diffusion. The dummies' gates, sources and drains are all on the tail, which LVS drops as shorted devices. A dummy gated by vss was kept by netgen as an extra device.
- The input gates are contacted on the channel side. The two xm1 runs are joined on Metal2 over the xm2 run, and inp and inn are labelled on their runs without a track, since no other device uses them. The pair's sources and drains are strapped on the far side and leave around both ends of the active, so no source or drain wire crosses an input gate.
- Every other transistor has its gate bar on the far side and its drain and source straps on the channel side.
- Both Miller sections (xcp, xrzp, xrzn, xcn) sit side by side at the centre of the top row, above the input pair. Each half of the top row mirrors the other, with p and n exchanged, and so does the bottom row's matched part. The cmc diode xm3 has one finger at the middle of each xm4 half, common-centroid with the loads.
- The channel tracks are ordered by row and by pair: nets of the bottom row only, then the shared nets, then nets of the top row only. x1p and x1n lie side by side at the channel's centre with head and foot beside them, and outp and outn are mirrored outside them.
- The entry-sequence devices, the sink-feed switch and the ibo pull-downs are digital and unmatched, so they sit at the row ends.

The CMFB has its pair on one diffusion too. Its two gate nets (cs and vcm) also reach xm11 and xm12, so each run jogs to a track.

doc/plots/layout.png shows both cells as drawn at commit 82079ea (`make layout-plot`).

Run `build/venv/bin/python3 layout/parasitics.py` after `signoff run signoff/orceq_opamp.toml` to print each p net's extracted wiring capacitance beside its n twin. A pair that differs by more than 10% is marked.

### Results

The before column is commit 5a87c8e (the old layout and netlist). The layout column is commit 8c9d4dd, the new layout of the same netlist (its fast run and loop row ran on the identical drawing of commit 9600d04). The merged column is commit 82079ea, the new layout of the netlist with the power-down entry sequence and the CMFB with gain. Every figure is from the extracted op-amp and CMFB of stages 2 and 3, with everything else from the schematic. They come from `signoff sim signoff/orceq.toml opamp_ol --corner tt|slow|fast --samples 0` and from the loop row of `signoff run signoff/orceq_opamp.toml` at each commit.

| Figure (extracted op-amp and CMFB) | before | layout | merged |
|---|---|---|---|
| input capacitance, stage 3, tt / slow / fast | 55.5 / 53.2 / 59.0 fF | 47.4 / 45.2 / 50.7 fF | 46.9 / 44.6 / 50.5 fF |
| input capacitance, stage 2, tt / slow / fast | 50.4 / 49.2 / 52.6 fF | 42.2 / 41.1 / 44.3 fF | 42.1 / 41.0 / 44.2 fF |
| \|A\|·f at 200 MHz, lowest stage, tt / slow / fast | 2.71 / 2.13 / 3.69 GHz | 2.63 / 2.07 / 3.57 GHz | 2.83 / 2.20 / 3.90 GHz |
| loop row, worst differential margin | 57.0° at tt | 59.7° at slow | 55.1° at tt |

DRC, LVS and the gate-swap fault pass at each of the three commits. The op-amp grew from 179.5 × 52.7 µm to 198.2 × 57.1 µm, mostly for the entry-sequence devices, and the CMFB from 101.7 × 39.7 µm to 128.2 × 49.3 µm with its new devices.

| Extracted wiring, p / n (fF) | before | merged |
|---|---|---|
| inp, inn, total | 9.72 / 8.59 | 1.86 / 1.45 |
| inp, inn to tail | 4.77 / 4.01 | 0.41 / 0.23 |
| inp, inn to vss | 2.55 / 2.17 | 0.85 / 0.70 |
| inp to inn | 0.63 | 0.22 |
| x1p, x1n, total | 78.43 / 70.40 | 72.87 / 71.50 |
| x1p, x1n to vss | 20.47 / 6.46 | 4.95 / 4.88 |
| x1p, x1n to their own output | 6.01 / 8.70 | 3.35 / 3.59 |
| x1p to x1n | 3.08 | 14.79 |
| outp, outn, total | 81.20 / 87.09 | 79.60 / 81.01 |
| outp, outn to head | 36.03 / 29.71 | 22.58 / 21.87 |

These are layout/parasitics.py on the extraction of `signoff run signoff/orceq_opamp.toml` at commits 5a87c8e and 82079ea. With x1p and x1n side by side, x1p lies beside foot (12.0 fF) and x1n beside head (17.1 fF). With the shared nets between the two x1 tracks (commit 727331c) the x1 totals were 75.7 and 67.2 fF, because most x1 jogs come from the top row and those of x1p then crossed every shared track.

**Input capacitance 0.5 fF over its row at fast.** Stage 3 at fast reads 50.49 fF against 50 fF. Plain ngspice runs of the opamp_ol deck at fast, with the layout of commit 9600d04 (50.66 fF) and chosen capacitors deleted from the extraction, give what each part of the remaining input wiring costs: 0.60 fF for the input gates to x1p and x1n, 0.76 fF to vss, 0.31 fF to the tail and 0.44 fF to the other input. With no input wiring at all the same deck gives 48.6 fF. Most of what is left is the coupling between the gate fingers and the drain and source strips inside the kit's device, and the poly of the gate runs over field oxide, which the layout cannot shorten further. These runs were not committed. The row stays in signoff/pending.

The CMFB's outp and outn wiring (2.57 and 5.96 fF) is not balanced, because its sense resistors and capacitors and xcz sit at the row ends. Not run: the stability, holdcm, power and eye benches on the new layout.

