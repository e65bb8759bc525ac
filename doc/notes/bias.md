# Reference and comparator: design failures met

Every figure in this note is from the schematic (transistor netlists with estimated wire loads, no layout). Each paragraph names its run.

## Reference and vcm generator

The first generator (rhigh feed, 0.15 µm diode over an rhigh source resistor) gave 0.697 V at slow, below the 0.72 to 0.75 V that the input pair needs, and its output moved 18 to 32 mV for 0.1 µA of leakage. The rhigh feed halves its current at slow (wcs, 0 C, 1.08 V) and raises it at fast (tc1 −2300 ppm/K), and the source resistor adds straight to the output resistance. The feed is now rppd (0.5 µm by 1000 µm), and the source resistor is replaced by a long NMOS (0.3 µm by 12 µm) on the same gate, in triode below the replica, so the pair acts as one diode. This gives 0.732, 0.740 and 0.777 V at slow, typical and fast, and 0.1 µA moves vcm by 17.5 mV at slow and 16.5 mV at typical and fast (about 165 to 175 kOhm). The stacked device's drop grows with the feed current at fast, so vcm rises there instead of falling with Vgs. It leaves the op-amp more tail room and still about 0.24 V across the output PMOS at the swing peak. The vcm figures and their shifts for 0.1 µA are vcm_v and vcm_leak_shift_mv of the startup bench at slow, tt and fast, on the first generator at commit 7917926 and on the present one at commit 2a1e37b (text written at bff7116), and the power-down currents of the next paragraph are its pd_current_ua at commit 2a1e37b. The 0.24 V at the swing peak is a run not recorded, written at bff7116.

A lower output resistance needs more current. Any class-A generator sits near n·Vt/I, about 60 kOhm at 0.6 µA, so 20 mV for 0.1 µA is close to what 1.2 µA at fast allows.

At ff and 85 C the K device (16 µm, L 0.5 µm) leaked 0.2 µA in power-down with its drain clamped to vdd. An NMOS in its drain, gated by pdb, now opens that path, and the block draws 1.20 µA at fast in power-down (0.63 µA at slow, 0.91 µA at typical), almost all of it the generator. The 0.2 µA of the K device is a run not recorded, written at bff7116.

## Comparator

The 64 µm² input pair pulls its channel charge from the inputs as the strobe rises, about 0.15 pC a side, so each input drops about 140 mV on 1 pF. Unequal input capacitances turn this into offset: 1.2 pF against 1 pF flips a 1 mV decision, and so does an input that has not recovered from the last strobe (20 kOhm on 1 pF). The replica must present equal capacitance and recovery on vc and vth, or the comparator needs a preamplifier or offset cancellation with small devices. These figures come from the comparator bench as committed at a3e4bd5 (1 pF on both inputs, 20 kOhm on inn), and the 1.2 pF case from a variant of it that was not committed. The corner was not recorded.

A set-reset latch driven straight from the latch nodes loaded them according to its own state and gave the comparator hysteresis of more than 4 mV. Inverters now buffer both latch nodes before a NOR hold latch. The hysteresis was read in the comparator bench at commit a3e4bd5, before the buffers of commit 1a8cffb (corner not recorded).

## vcm at power-on

In the first whole-circuit run every stage output sat at 0 V and vcm at 37 mV. The stage-1 input resistors (16 kOhm a side) load vcm until the op-amps are biased, and the generator's 170 kOhm cannot source the 46 µA that they draw while the outputs are low. With vcm low the input pairs' common mode falls to about half of it, the pairs turn off, and the op-amps stay with their outputs low, which holds vcm down. A follower now drives vcm while the macro is active (two-stage, 20 µA tail, 100 µA output sink, a PMOS output that sources freely). In power-down it is off and a transmission gate connects the generator to vcm, so the held nodes still see the generator's own voltage. The generator's filter capacitor was cut from 1.4 pF to 0.3 pF so that it settles within the calibration wait. Found in the eye bench at tt (schematic) before the follower of commit d371ac3; after the fix the three stage outputs settle at 0.741 V with vcm at 0.736 V 800 ns after the supply ramp starts (eye bench at tt on the circuit of d371ac3, text written at 0f49464, not rerun since).

## Op-amp latch at power-on

At slow, with vcm already correct, every stage output stayed at 0 V. At power-on the stage outputs start low, so the summing nodes sit near vcm/2 (0.36 V) and the NMOS input pair is off. The first-stage nodes then float at about 0.63 V, where the output PMOS (Vsg 0.45 V at 1.08 V) is off, and the CMFB cannot help because its control only reduces the load current. A sink from each first-stage node to vss pulls the nodes down until the outputs rise. Found in a transient of the reference and equalizer at slow (schematic); a 20 µA sink already brought the outputs to 0.736 V, and the op-amp now carries 55 µA sinks (see the op-amp notes). That transient was a probe deck, not committed, run before commit 3402218 and not rerun since.

## vcm follower leakage in power-down

At fast the follower's off 20 µm output sink leaked 0.27 µA out of vcm in power-down, which pulled the held vcm 41 mV below the active one through the generator's 170 kOhm (found by an .op of the reference alone with pd high, schematic, not committed, run before commit b915917). The output sink, its diode and the tail now sit on an NMOS foot switch and the output PMOS on a PMOS head switch, both off in power-down. The held vcm is then within 5.5, 6.2 and 2.4 mV of the active vcm at tt, slow and fast with the equalizer attached, and the supply draws 0.92, 0.63 and 2.32 µA in power-down (.op of the bias and equalizer with no clock, a probe deck on the circuit of commit b915917 that was not committed and not rerun since).
