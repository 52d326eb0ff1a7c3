# arquel size: lna_nc

Run 20261217-173838 (seed 1, 1 round(s) of 3 batches x 8 candidates, pairs slow@85,fast@0,fast@85), 33.7 min on 5 worker(s). Written by `arquel size`; the adopted sizing's provenance is in `sizing.yaml`.

Method: every candidate is judged at typ 27 C (code 3) and at the pairs above, each at its best trim code, with the last extraction's per-net wiring capacitance added to the bench (`parasitics.yaml`); the objective is the worst row margin over the design-review targets (s21 0.5, nf 0.5, s11 0.5, s22 0.5, supply_current 0.5, supply_rejection 1, stability 0.05, trim_err 0.3, iip3 1, p1db_in 1). The best candidates are qualified through layout, DRC, LVS, extraction, post-layout trim and check.

## Round 0

No search (--refresh): the start point qualified first; its extraction replaced the allowances of r1-committed for the search.

| candidate | search worst margin (x target) | schematic typ | post-layout | worst margin (x target) | failing |
| --- | --- | --- | --- | --- | --- |
| r0-start | - | the start point: the committed sizing through this run's structure | PASS | +0.27 | - |

## Round 1

Search: 24 evaluations, 1 feasible; allowances from r0-start.

| candidate | search worst margin (x target) | schematic typ | post-layout | worst margin (x target) | failing |
| --- | --- | --- | --- | --- | --- |

## Adopted

**r0-start** (round 0).

Post-layout worst margin per row over the qualification pairs (each at its calibrated code):

| row | worst measured | margin | at |
| --- | --- | --- | --- |
| supply_current | 7.865 | +0.135 | fast@85C |
| s21 | 15.415 | +0.415 | slow@85C |
| nf | 2.512 | +0.988 | slow@85C |
| s11 | -10.511 | +0.511 | slow@85C |
| s22 | -10.941 | +0.941 | slow@85C |
| supply_rejection | 17.017 | +2.017 | typ@0C |
| stability | 1.069 | +0.069 | fast@0C |
| powerdown_current | 0.000 | +0.050 | fast@85C |
| iip3 | -8.698 | +3.302 | typ |
| p1db_in | -18.561 | +3.439 | typ |

Post-layout figures per corner/temperature pair:

| pair | supply_current | s21 | nf | s11 | s22 | supply_rejection | stability | powerdown_current | iip3 | p1db_in |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| typ@0C | 5.61 (+2.39) | 16.25 (+1.25) | 1.77 (+1.73) | -12.81 (+2.81) | -11.53 (+1.53) | 17.02 (+2.02) | 1.08 (+0.08) | 0.00 (+0.05) |  |  |
| typ@27C | 6.17 (+1.83) | 16.21 (+1.21) | 1.92 (+1.58) | -12.69 (+2.69) | -11.59 (+1.59) | 17.07 (+2.07) | 1.08 (+0.08) | 0.00 (+0.05) |  |  |
| typ@85C | 7.76 (+0.24) | 16.23 (+1.23) | 2.20 (+1.30) | -12.77 (+2.77) | -11.48 (+1.48) | 17.13 (+2.13) | 1.07 (+0.07) | 0.00 (+0.05) |  |  |
| slow@0C | 5.59 (+2.41) | 15.91 (+0.91) | 1.98 (+1.52) | -11.04 (+1.04) | -11.14 (+1.14) | 17.05 (+2.05) | 1.08 (+0.08) | 0.00 (+0.05) |  |  |
| slow@27C | 6.51 (+1.49) | 16.04 (+1.04) | 2.11 (+1.39) | -11.40 (+1.40) | -11.08 (+1.08) | 17.15 (+2.15) | 1.07 (+0.07) | 0.00 (+0.05) |  |  |
| slow@85C | 6.96 (+1.04) | 15.42 (+0.42) | 2.51 (+0.99) | -10.51 (+0.51) | -10.94 (+0.94) | 17.18 (+2.18) | 1.07 (+0.07) | 0.00 (+0.05) |  |  |
| fast@0C | 6.00 (+2.00) | 16.72 (+1.72) | 1.59 (+1.91) | -16.38 (+6.38) | -11.94 (+1.94) | 17.26 (+2.26) | 1.07 (+0.07) | 0.00 (+0.05) |  |  |
| fast@27C | 5.95 (+2.05) | 16.28 (+1.28) | 1.77 (+1.73) | -14.58 (+4.58) | -12.05 (+2.05) | 17.10 (+2.10) | 1.08 (+0.08) | 0.00 (+0.05) |  |  |
| fast@85C | 7.86 (+0.14) | 16.55 (+1.55) | 2.02 (+1.48) | -15.38 (+5.38) | -12.09 (+2.09) | 17.18 (+2.18) | 1.08 (+0.08) | 0.00 (+0.05) |  |  |
| typ | 6.17 (+1.83) | 16.21 (+1.21) | 1.92 (+1.58) | -12.69 (+2.69) | -11.59 (+1.59) | 17.07 (+2.07) | 1.08 (+0.08) | 0.00 (+0.05) | -8.70 (+3.30) | -18.56 (+3.44) |

Schematic-to-extracted gap of the adopted design at each judged point (typ 27 C at code 3, each pair at the code the search chose). Before: the plain schematic. After: what the search predicted (schematic with the allowance capacitors and the residual offsets it used):

| point | row | schematic | search prediction | extracted | gap before | gap after |
| --- | --- | --- | --- | --- | --- | --- |
| typ | s21 | 17.361 | 16.243 | 16.210 | -1.151 | -0.033 |
| typ | nf | 1.735 | 1.889 | 1.917 | +0.183 | +0.028 |
| typ | s11 | -17.258 | -13.568 | -12.688 | +4.570 | +0.880 |
| typ | s22 | -13.127 | -11.626 | -11.592 | +1.535 | +0.034 |
| typ | supply_current | 6.424 | 6.178 | 6.173 | -0.251 | -0.005 |
| typ | stability | 1.053 | 1.046 | 1.081 | +0.028 | +0.035 |
| slow@85C | s21 | 16.744 | 15.476 | 15.415 | -1.328 | -0.061 |
| slow@85C | nf | 2.326 | 2.460 | 2.512 | +0.185 | +0.052 |
| slow@85C | s11 | -17.092 | -10.828 | -10.511 | +6.581 | +0.317 |
| slow@85C | s22 | -12.142 | -10.969 | -10.941 | +1.201 | +0.028 |
| slow@85C | supply_current | 7.324 | 6.969 | 6.963 | -0.362 | -0.007 |
| slow@85C | stability | 1.051 | 1.042 | 1.071 | +0.021 | +0.029 |
| fast@0C | s21 | 17.706 | 16.729 | 16.720 | -0.986 | -0.009 |
| fast@0C | nf | 1.413 | 1.575 | 1.591 | +0.177 | +0.016 |
| fast@0C | s11 | -14.469 | -16.489 | -16.385 | -1.915 | +0.104 |
| fast@0C | s22 | -13.558 | -11.971 | -11.938 | +1.620 | +0.033 |
| fast@0C | supply_current | 6.222 | 6.000 | 5.995 | -0.227 | -0.005 |
| fast@0C | stability | 1.035 | 1.035 | 1.069 | +0.035 | +0.035 |
| fast@85C | s21 | 17.609 | 16.565 | 16.548 | -1.061 | -0.016 |
| fast@85C | nf | 1.829 | 2.006 | 2.017 | +0.187 | +0.010 |
| fast@85C | s11 | -15.366 | -16.143 | -15.383 | -0.018 | +0.759 |
| fast@85C | s22 | -13.213 | -12.090 | -12.093 | +1.120 | -0.003 |
| fast@85C | supply_current | 8.322 | 7.873 | 7.865 | -0.458 | -0.008 |
| fast@85C | stability | 1.042 | 1.046 | 1.081 | +0.039 | +0.035 |
