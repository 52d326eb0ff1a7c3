# Stability search: collector stoppers with the corner-aware optimiser (schematic only)

History (superseded by issue 22): the stoppers left the template; the row is met by the input
stabiliser (`stability.md`). The steps below ran on the template of commit e14f570, which still
rendered `rc2_w`.

Exploration for the stability row (UNMET.md), run 2026-12-16. It was not adopted. It shows
where a resize with layout in the loop (issue 14) can start.

Reproduce:
1. Copy `designs/lna_nc` to a scratch folder.
2. Append `rc2_w: 4u` to its `sizing.yaml` (a ~32 ohm collector stopper per Q2 unit; the
   optimiser renders one stopper per Q2 device, as wide as the units' in parallel).
3. Run:

    arquel optimize SCRATCH/lna_nc --mode free --budget 8 --pop 24 \
      --pairs slow@85,fast@0 --out SCRATCH/out --build SCRATCH/b

## Judging
Each candidate is judged at:
- typ, 27 C, code 3;
- slow/85 C and fast/0 C, each at its best trim code.

Constraints:
- S21, NF, S11, S22 and current limits at every point;
- trim error <= 1 dB;
- the HBT invariants, including the model box;
- bandwidth and supply rejection at typ.

mu_min at typ is recorded but not yet a constraint.

## Result
- 385 evaluations, 140 feasible, 119 of them with mu_min >= 1 at typ.
- The current sizing with stoppers is infeasible: Q2's Vce at slow/85 C.

| candidate | mu_min | S21 typ | NF typ | S11 / S22 typ | I typ | slow/85 C: code, S21, trim err | notes |
| --- | --- | --- | --- | --- | --- | --- | --- |
| optuna-45 | 1.19 | 16.43 dB | 2.30 dB | -17.2 / -17.0 dB | 4.80 mA | 7, 15.88 dB, 0.55 dB | nx1 4, nx3 6, nx2 6+5, mp1 4, mp2 4, wp 12.35u, lp 0.55u, wt 18.4u, rf 1.8u x 3.65u, re_w 6.8u |
| optuna-34 | 1.21 | 15.86 dB | 2.68 dB | -16.0 / -18.8 dB | 4.65 mA | 7, 15.27 dB, 0.58 dB | nx1 3, nx3 5, nx2 5+4 |
| optuna-115 | 1.13 | 16.19 dB | 2.61 dB | -12.0 / -13.9 dB | 3.73 mA | 7, 15.77 dB, 0.42 dB | nx1 3, nx2 5+4, mp2 2 |

## Reading
- Stable, lower-current sizings exist on the schematic at the binding corners.
- None has the ~1.5 dB of S21 that extraction takes at typ (see pex/README.md). These need:
  - the extraction gap in the loop, as per-net allowances;
  - unit-aware rendering (nx2 6+5 does not split into 2 units per group);
  - qualification through layout before adoption. That is issue 14.
