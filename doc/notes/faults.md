# Planted circuit faults

Each fault is a patch in tests/faults with a [[fault]] entry in signoff/orceq.toml. Signoff applies it to a copy of the project and reruns its row at tt, slow and fast. The figures below come from `signoff sim` runs of the named benches on a copy of commit 1c3ad0b with the patch applied (trim and model benches) or of commit 6ac53ba (startup bench), against the clean figures of the CI run at commit 57cac65, whose circuits and benches these two commits leave unchanged. The op-amp and CMFB of stages 2 and 3 are extracted in every run, and the blocks that the trim and startup benches simulate are schematic.

| Patch | Slip | Row | Clean (tt, slow, fast) | With the fault (tt, slow, fast) |
|---|---|---|---|---|
| stage3_unit_capacitor_of_stage2.patch | stage 3 copied from stage 2 with cn left at 1.039 pF (0.559 pF intended) | wp1_stage3 | −1.21, +1.15, +0.34 % | −46.42, −45.41, −46.03 % |
| startup_senses_vbp.patch | start-up sense device xsu2 on vbp instead of vbn | bias_startup | 19.0, 31.3, 12.4 ns | 2251 ns, no start after power-down at slow (1e6 ns), 94.3 ns |

## The capacitor fault in the model

The model bench fits one set of unit values per stage to the transistor banks, so the stage-3 slip moves the stage-3 capacitor units of the fit, and with them the model's three-stage gain at every point. The other stages' units, stage 3's RT and the calibrated code do not move, since the replica never sees stage 3. Model bench (`signoff sim signoff/orceq.toml model`), clean at tt in a run at commit 905da21 and at slow and fast at commit 1c3ad0b, with the fault on the patched copy of 1c3ad0b:

| Figure | tt clean | tt fault | slow clean | slow fault | fast clean | fast fault |
|---|---|---|---|---|---|---|
| code_calibrated | 12 | 12 | 4 | 4 | 21 | 21 |
| stage3_cfix_unit_pf | 0.4042 | 0.7504 | 0.4444 | 0.8251 | 0.3648 | 0.6764 |
| stage3_cstep_unit_ff | 13.65 | 25.30 | 15.00 | 27.81 | 12.31 | 22.81 |
| stage3_tsw_ps | 25.23 | 46.19 | 31.40 | 57.56 | 20.04 | 40.47 |
| stage3_rt_unit_kohm | 2.285 | 2.285 | 2.502 | 2.502 | 2.082 | 2.081 |
| point_code0_k7_model_gain_db | 19.21 | 22.28 | 20.76 | 23.61 | 17.54 | 20.54 |
| point_code31_k7_model_gain_db | 25.60 | not run | 25.82 | 26.72 | 24.54 | 26.83 |
| gain_error_db (worst of the points) | 0.351 | 0.314 | 0.295 | 0.368 | 0.350 | 0.425 |

The fixed part and the step of the stage-3 capacitor grow by 86% (1.039 against 0.559 pF), and the fitted switch time constant follows them, because the switch widths scale with the capacitor. The model then carries the low boost pole into every code: the gain at 62.5 MHz with k code 7 rises by 0.9 to 3.1 dB, while the model still agrees with the transistors within 0.43 dB. At tt the faulted copy's model bench stopped at its last comparison deck (capacitor code 31) on "Warning: singular matrix", so its code-31 points were not printed and the run counts as failed. The figures of codes 0 and 12 above come from the same run. The slip is caught by the trim row, which the [[fault]] entry names.

With the start-up fault the reference also has a second wrong state: if vbp comes up low during the supply ramp, xsu2 stays off and xsu3 holds vbp low, and each output then carries 235 µA at tt and 153 µA at slow instead of 20 µA (ramp_final of the startup bench in the same runs).

## Candidates dropped

**RT not divided by the branch weight** (shunt_branch length worked out for RT on a strip weight times as wide). The trim rows catch it (−49 to −58 %), but the model bench then stops, because the stage-2 branches at k code 7 no longer share one time constant and no unit branch fits them. It moves no figure that the model bench prints, so the stage-3 capacitor slip is used instead. These figures come from runs made when the faults were chosen, before commit 6a30b9a, which are not rerun.
