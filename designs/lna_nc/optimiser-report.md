# lna_nc optimiser report

Written by `arquel optimize` (arquel/optimize.py) from the run(s) below; regenerate with
`arquel optimize designs/lna_nc --mode all --seed N --budget N --select`.

## Runs

- `fixed`: seed 1, 40 generations x 40 candidates, 1601 evaluations (1298 distinct simulated), 160 batches, 90 s
- `nsga2`: seed 1, 40 generations x 40 candidates, 1601 evaluations (1035 distinct simulated), 159 batches, 80 s
- `optuna`: seed 1, 40 generations x 40 candidates, 1600 evaluations (1600 distinct simulated), 160 batches, 258 s

Candidates that did not simulate: 4155 (counted as infeasible).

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

### fixed (3 feasible of 237)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fixed-3 | fixed | 2/2/8+7 | 4/27 | 1.3u | 15.29 | 2.35 | 2.25 | 9.78 | 9.90 | -15.3 | -10.5 | 0.269 | 1.19 | 3.426  lowest max NF, lowest min NF, lowest mismatch, highest FOM |

### nsga2 (1 feasible of 407)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nsga2-1 | nsga2 | 4/4/8+8 | 3/7 | 3u | 17.33 | 1.76 | 1.68 | 9.59 | 7.83 | -16.9 | -13.2 | 0.419 | 0.59 | 4.009  lowest max NF, lowest min NF, lowest mismatch, highest FOM |

Pareto front: `pareto.csv`, 2 non-dominated candidates (constrained domination over all runs: a feasible candidate dominates an infeasible one), plot `optimiser-pareto.png`.

![Pareto front](optimiser-pareto.png)

## Path-gain mismatch against minimum NF

![mismatch vs NF](optimiser-mismatch-nf.png)

- Lowest mismatch of all feasible candidates: fixed-3 (fixed), mismatch 0.269, minimum NF 2.25 dB, max NF 2.35 dB, P 9.78 mW.
- Lowest minimum NF: baseline (baseline), 1.68 dB at mismatch 0.419 (H1/H2 = 0.59), P 9.59 mW.
- Lowest maximum NF (the spec row): baseline (baseline), 1.76 dB at mismatch 0.419.
- Rank correlation of mismatch with minimum NF over the 5 feasible candidates: -0.60.
- Lowest minimum NF per mismatch bin (count): 0.2-0.3: 2.25 dB (3); 0.4-0.5: 1.68 dB (2).
- Verdict: the lowest NF does **not** sit at the lowest mismatch: as in the reference (Figure 8, section 5.3), the best NF comes with incomplete cancellation. Reference: "Synthesis of a wideband SiGe noise-canceling LNA, two generations", section 5.1 ("maximum first stage noise cancellation doesn't necessarily lead to best overall NF") and section 5.3 / Figure 8. We measured the mismatch; no run forced it.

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
| ours, best FOM baseline (sim, typ) | 17.33 | 7.83 | 1.76 | 9.59 | 4.009 | SG13G2 (ours) |
| reference, Tables 1-2 | see quoted lines | | | | see quoted lines | 0.35 um SiGe, not comparable |

## Chosen candidate

Selection not run (`--select`).

