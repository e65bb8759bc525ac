# Power-down entry and the sleeping drive

In power-down the stage outputs and the series-capacitor nodes are held at their active common mode, so the macro wakes without a common-mode transient. Entry is make-before-break, and a sleeping drive holds vcm for as long as the sleep lasts.

## Entry sequence

| Step | Signal | What happens |
|---|---|---|
| 1 | pd rises | Each op-amp opens the feed of its output sinks' gate (xmfeed), and a weak switched pull-down (xmramp) lets ibo fall over tens of ns. The common-mode loop keeps the output PMOS current equal to the fading sink current, so the outputs stay at the active level. The CMFB, the reference and the vcm follower keep running. |
| 2 | op-amp's pdl | A copy of the sinks (xmsense, the bias diode's W/L on ibo) is compared with a copy of the bias diode at 0.94% of its W/L (xmrefn, mirrored by xmrefp and xmpull), plus a weak pull-up that is on in power-down only (xmkeep, about 0.05 uA). When the sinks carry less than about 1.3% of their current, pdl rises. Once ib and ibo are clamped, xmkeep alone holds the sense node high, so the power-down state is defined at DC. pdlb falls first and pulls x1 to vdd, then pdl clamps ibo, closes the stage's hold switches and opens the supply switches of the op-amp and CMFB. |
| 3 | bias pdl, 0.4 to 0.8 us after pd | An RC delay in the reference cell opens the follower's head and foot switches, then gates its output devices a few ns later, and shuts the reference core. The sleeping drive is now alone on vcm. |

Every step acts on the rising pd edge only. When pd falls, pdl of every op-amp falls through its NOR gate at once, the RC delay is cleared by a 1 um NMOS, and the reference, the follower and the op-amps start together as before. A pd pulse shorter than the sequence ends in a plain wake, because nothing has been clamped yet.

The hold switches must not close at step 1. They would tie the driven outputs to vcm, which is the CMFB's own reference, and the unequal conductance of their NMOS and PMOS halves turns the outputs' differential drive into a common-mode current into vcm. In a probe at slow this lifted vcm by 86 mV within 10 ns.

## Sleeping drive

The sleeping drive (xst, xs1 to xs4 in circuit/bias.spice) is a five-transistor amplifier in unity gain from vref, always on. Its tail copies the vref generator's triode device at twice its length, so it carries about 0.4 of the generator's current. The 34 pF of held nodes is its only low-frequency pole, so it needs no compensation. When the macro is active the follower's far lower output resistance sets vcm, and the drive idles within its offset.

A sleep probe of the drive alone (reference cell with pd high, a current source on vcm, `signoff sim` on a probe configuration, commit 1baa142, schematic) gives:

| Corner | Offset from vref | Output conductance | Reference cell current in power-down |
|---|---|---|---|
| slow | −3.8 mV | 5.9 uS | 1.47 uA |
| tt | +2.7 mV | 6.5 uS | 1.89 uA |
| fast | +6.7 mV | 6.3 uS | 2.35 uA |

The follower sits 3.3 mV below vref at fast (holdcm bench). The held level therefore differs from the active one by the two systematic offsets, the held nodes' leakage divided by the drive's conductance, and the mismatch of both pairs. It is not equal by construction. Keeping the follower itself on at a sleeping bias was not taken, because with its 0.5 pF Miller capacitor and 34 pF of load it needs the first stage starved to under 1% of the output stage's current to stay stable.

## Failures met

- Hold switches closed on pd itself tie the driven outputs to vcm, and the unequal halves of each switch turn the outputs' differential drive into a current into vcm (86 mV in 10 ns at slow). The holds now close on pdl.
- A long pull-down (xmramp) switched at its gate dumps its channel charge on ibo. 2 mV there moves the 1.2 mA sinks enough to kick the outputs by 77 mV in the first nanosecond at fast. Its gate now stays at vdd and a minimum switch at its source turns it on.
- A threshold set by a weak PMOS against the sink copy fired at 10% of the sink current at slow and at under 1% at fast, because one side is in strong and the other in weak inversion. The threshold is now a ratio of two copies of the same diode.
- With the reference's clamps and the follower's switches driven only by the delay chain, operating points with pd low failed in the response bench at slow and with pd high in some holdcm samples ("timestep too small" at the reference core). Every such switch is now paired with one on pd itself, and the start-up circuit stays on pd.

## Attempts

The held-CM rows were worked on the probe deck build/lead/entry.py (not committed: the equalizer and reference with the codes tied, 0.25 V differential input, pd rising at 1 us) at fast and slow, on the schematic, and then on the power bench. Figures are the largest deviation of a held common mode from its active level.

| Attempt | Change | fast | slow |
|---|---|---|---|
| 4a | reference outputs cut on pd, every op-amp's bias decaying through its diode | 540 mV | not run |
| 4b | only the sinks fade, hold switches on pd | 340 mV | not run |
| 4c | hold switches on a fixed 75 ns delay, single-pair CMFB | 185 mV | 140 mV |
| 4d | CMFB with gain (doc/notes/opamp.md) | 58 mV | 88 mV |
| 4e | pdl from a sense of the faded sinks, threshold set by a weak PMOS | 52 mV | 84 mV |
| 4f | threshold as a ratio of diode copies, switched ramp, narrow feed switch, follower supplies before gates | 40 mV | 64 mV |

Attempt 4f removed the kick at the pd edge itself (13 mV in the first 20 ns at fast, against 77 mV in 4e). What remains at fast is the follower's hand-over at step 3 (vcm steps up 45 mV as its supply switches open, then the sleeping drive, at 6 uS against 34 pF, takes microseconds to pull it back) and at slow the clamp at step 2 (64 mV). The figures of the power bench on the drawn op-amp are in the datasheet and in signoff/pending.

## Figures of the sign-off run

In the CI run at commit 5014358 (power bench, op-amp and CMFB extracted, everything else schematic) the held common mode misses at every corner, and its worst lies within 100 ns of pd, at the clamp of step 2: 54.2 mV at tt, 73.7 mV at slow and 43.4 mV at fast, all on stage 1's output. Before this issue the bench read from 20 ns after pd and gave 11.5, 23.8 and 68.6 mV, so tt, which met, now misses. Held against its DC level the macro meets the row at every corner (held_dc_nominal 8.1, 2.3 and 12.5 mV at tt, slow and fast in that run) and over the ten tt samples, and misses by 0.4 mV in one of ten samples at fast outside CI. The power-down current at fast is 4.34 µA against 5 µA, wake-up is 193 to 208 ns after the 30 µs sleep, and code and cal_done read the same after every wake.
