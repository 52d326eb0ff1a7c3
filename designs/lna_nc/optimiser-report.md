# lna_nc optimiser report

Written by `arquel optimize` (arquel/optimize.py) from the run(s) below; regenerate with
`arquel optimize designs/lna_nc --mode all --seed N --budget N --select`.

## Runs

- `fixed`: seed 1, 10 generations x 16 candidates, 161 evaluations (149 distinct simulated), 20 batches, 398 s
- `nsga2`: seed 1, 10 generations x 16 candidates, 161 evaluations (154 distinct simulated), 20 batches, 192 s
- `optuna`: seed 1, 10 generations x 16 candidates, 160 evaluations (160 distinct simulated), 20 batches, 136 s

Candidates that did not simulate: 0 (counted as infeasible).

Every generation is one ngspice process per bench at the typical corner (27 C, nominal trim code 3): `benches/smallsig.cir.j2` (.op, .sp, .noise, VDD .ac) and `benches/paths.cir.j2` (path gains). Candidate 0 of every run is the hand/corner-tuned `sizing.yaml` (the baseline).

## Definitions

- S21: minimum of |S21| over 0.2-4 GHz; NF: maximum over 0.5-4 GHz (the spec rows), `.noise` against 4kT0RS; minimum NF: the lowest NF over 0.5-4 GHz (the quantity of the reference's Figure 8).
- P = VDD x supply current (1.5 V), mW.
- BW: -3 dB bandwidth around the |S21| peak, log-interpolated, from the path bench's wide S21 sweep (0.01-50 GHz, 50 ohm resistive ports behind the 100 pF board DC blocks); a `*` marks a value capped at the sweep's ends.
- FOM = S21 x BW / (NF x P) with S21 the linear voltage magnitude (|S21|, from the dB figure above), BW in GHz, NF the linear noise factor, P in mW: the reference's modified FOM (its section 4.2), with our units stated.
- Path-gain mismatch: a unit current into Q1's collector node x and, separately, into the input node; the output is fitted per frequency as v(out) = a v(x) + b v(in). Path 2 (follower Q3) is H2 = a v(x), path 1 (RF divider then Q2) is H1 = b v(in), both for the collector injection. mismatch = mean over 0.5-4 GHz of |H1 + H2| / |H2| (the fraction of the first stage's collector noise left at the output: 0 = full cancellation, 1 = none); H1/H2 = mean |H1|/|H2| (< 1: under-cancelled, > 1: over-cancelled).
- Constraints (all modes): S21 >= 15 dB, NF <= 3.5 dB, S11 and S22 <= -10 / -10 dB, supply current <= 8 mA, supply rejection >= 15 dB, BW >= 4 GHz (the spec rows; BW the top of the S21 band), and no npn13G2 operating-point violation (1.5 V pair invariant, model box). IIP3, P1dB and area are checked only for the candidates tried for adoption (`arquel check`).
- Fixed mode: nx3 = nx1, nx2a + nx2b = round(A nx1) <= 20, RF = (A-1) RS with the rppd length from R = (256.9 l + 70.0) / w ohm (l, w in um; fitted to an ngspice .op of the kit rppd), P2 width = (A - k3) x P1 width at the nominal code (k3 = I(Q3)/I(Q1), the Q3 allowance; k3 = 1 is P2 = (A-1) P1); objective: minimise the mismatch.
- Free mode: NSGA-II on (S21 max, NF min, P min); Optuna TPE control on FOM (max), same variables, bounds and constraints (constrained TPE).

## Baseline (candidate 0)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| baseline | baseline | 4/4/8+8 | 3/7 | 3u | 17.33 | 1.76 | 1.68 | 9.59 | 7.83 | -16.9 | -13.2 | 0.419 | 0.59 | 4.009 |

## Results

### fixed (45 feasible of 160)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fixed-156 | fixed | 3/3/10+9 | 3/10 | 1.7u | 15.04 | 2.40 | 2.22 | 11.08 | 10.22 | -18.2 | -11.3 | 0.303 | 1.21 | 2.998  lowest max NF, lowest min NF, lowest mismatch, highest FOM |

### nsga2 (87 feasible of 160)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nsga2-160 | nsga2 | 4/5/8+8 | 3/8 | 3u | 17.55 | 1.66 | 1.58 | 10.73 | 7.90 | -15.5 | -12.4 | 0.345 | 0.67 | 3.790  lowest max NF, lowest min NF |
| nsga2-91 | nsga2 | 4/5/8+8 | 3/8 | 2.75u | 17.24 | 1.69 | 1.62 | 10.73 | 8.43 | -15.0 | -12.4 | 0.302 | 0.72 | 3.878  lowest mismatch |
| nsga2-156 | nsga2 | 4/5/8+8 | 3/7 | 2.9u | 15.16 | 2.16 | 2.08 | 5.63 | 7.62 | -14.5 | -14.1 | 0.532 | 0.47 | 4.713  highest FOM |

### optuna (91 feasible of 159)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| optuna-80 | optuna | 4/1/8+7 | 3/6 | 2.8u | 16.67 | 1.90 | 1.82 | 6.90 | 7.58 | -18.4 | -12.3 | 0.477 | 0.53 | 4.837  lowest max NF, lowest min NF |
| optuna-135 | optuna | 4/1/8+7 | 4/2 | 1.9u | 15.03 | 2.04 | 1.94 | 6.20 | 10.03 | -20.5 | -10.9 | 0.330 | 0.70 | 5.706  lowest mismatch |
| optuna-128 | optuna | 4/1/7+6 | 4/2 | 2u | 15.07 | 2.20 | 2.11 | 5.62 | 9.56 | -20.9 | -12.3 | 0.474 | 0.53 | 5.803  highest FOM |

Pareto front: `pareto.csv`, 57 non-dominated candidates (constrained domination over all runs: a feasible candidate dominates an infeasible one), plot `optimiser-pareto.png`.

![Pareto front](optimiser-pareto.png)

## Path-gain mismatch against minimum NF

![mismatch vs NF](optimiser-mismatch-nf.png)

- Lowest mismatch of all feasible candidates: nsga2-91 (nsga2), mismatch 0.302, minimum NF 1.62 dB, max NF 1.69 dB, P 10.73 mW.
- Lowest minimum NF: nsga2-160 (nsga2), 1.58 dB at mismatch 0.345 (H1/H2 = 0.67), P 10.73 mW.
- Lowest maximum NF (the spec row): nsga2-160 (nsga2), 1.66 dB at mismatch 0.345.
- Rank correlation of mismatch with minimum NF over the 224 feasible candidates: +0.25.
- Lowest minimum NF per mismatch bin (count): 0.3-0.4: 1.58 dB (71); 0.4-0.5: 1.65 dB (38); 0.5-0.7: 1.66 dB (108); 0.7-1: 2.30 dB (7).
- Verdict: the lowest NF sits at (or within 0.05 of) the lowest mismatch: here best NF and full cancellation coincide, unlike the reference's second-generation finding. Reference: "Synthesis of a wideband SiGe noise-canceling LNA, two generations", section 5.1 ("maximum first stage noise cancellation doesn't necessarily lead to best overall NF") and section 5.3 / Figure 8. We measured the mismatch; no run forced it.

## Batching benchmark (`make bench`)

(not run: `make bench`)

## Reference FOM values (not comparable)

"Synthesis of a wideband SiGe noise-canceling LNA, two generations", Tables 1 and 2 (sections 4.2 and 5.2): a **0.35 um SiGe** process at 2.5 V; its FOM units are not given and its FOM column cannot be recomputed from its tables, so these numbers stand beside ours only, never as our result. Quoted lines (line number: text) from the document:

```
279: Table 1. 1st generation wideband LNA performance
282: Measurement Simulation
284: S21 [dB] 17 18
292: BW [GHz] 2.6 2.8
294: NF [dB] < 3 < 2.7
300: Power [mW] 32.5 32.5
304: Technology 0.35 µm SiGe 0.35 µm SiGe
306: FOM 0.46 0.62
386: expected to have a FOM of 0.78. This has been added to Figure 7,
397: Table 2. Comparison of post layout simulation
400: Simulation 2nd Gen Simulation 1st Gen
402: S21 [dB] 17.2 18
410: BW [GHz] 2.9 2.8
412: NF [dB] < 2.8 < 2.7
418: Power [mW] 16.5 32.5
422: Technology 0.35 µm SiGe 0.35 µm SiGe
424: FOM 1.05 0.62
```

| | S21 dB | BW GHz | NF dB | P mW | FOM | process |
|---|---|---|---|---|---|---|
| ours, baseline (sim, typ) | 17.33 | 7.83 | 1.76 | 9.59 | 4.009 | SG13G2 (ours) |
| ours, best FOM optuna-128 (sim, typ) | 15.07 | 9.56 | 2.20 | 5.62 | 5.803 | SG13G2 (ours) |
| reference, Tables 1-2 | see quoted lines | | | | see quoted lines | 0.35 um SiGe, not comparable |

## Chosen candidate

Selection not run (`--select`).

