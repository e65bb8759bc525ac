# Planted circuit faults

Figures in this note come from `signoff sim` runs of the named benches on the schematic, clean and with each patch applied to a copy.

Each fault is a patch in tests/faults with a [[fault]] entry in signoff/orceq.toml. Signoff applies it to a copy of the project and reruns its row at tt, slow and fast.

| Patch | Slip | Row | Clean (tt, slow, fast) | With the fault (tt, slow, fast) |
|---|---|---|---|---|
| stage3_unit_capacitor_of_stage2.patch | stage 3 copied from stage 2 with cn left at 1.026 pF | wp1_stage3 | -0.18, -1.30, +1.44 % | -45.80, -46.11, -45.25 % |
| startup_senses_vbp.patch | start-up sense device xsu2 on vbp instead of vbn | bias_startup | 30.7 ns at most | 1785 ns at tt, no start after power-down at slow (1e6 ns), 79 ns at fast |

The first fault moves the stage-3 figures of the model (`signoff sim signoff/orceq.toml model`), while the model still agrees with the transistors:

| Figure | tt clean | tt fault | slow clean | slow fault | fast clean | fast fault |
|---|---|---|---|---|---|---|
| stage3_c_unit_pf | 0.3680 | 0.6684 | 0.4008 | 0.7466 | 0.3370 | 0.6012 |
| stage3_cpt_unit_ff | 327.84 | 563.13 | 353.67 | 600.83 | 302.42 | 522.50 |
| stage3_rt_unit_kohm | 3.0092 | 3.1996 | 3.3425 | 3.5046 | 2.7360 | 2.9303 |
| transistor_gain_db | 16.527 | 17.826 | 17.789 | 18.966 | 14.862 | 16.178 |
| gain_error_db | 0.076 | 0.097 | 0.047 | 0.061 | 0.076 | 0.097 |

With the start-up fault the reference also has a second wrong state: if vbp comes up low during the supply ramp, xsu2 stays off and xsu3 holds vbp low, and each output then carries 235 uA at tt and 153 uA at slow instead of 20 uA.

## Candidates dropped

**RT not divided by the branch weight** (shunt_branch length worked out for RT on a strip weight times as wide). The trim rows catch it (-49 to -58 %), but the model bench then stops, because the stage-2 branches at k code 7 no longer share one time constant and no unit branch fits them. It moves no figure that the model bench prints, so the stage-3 capacitor slip is used instead.
