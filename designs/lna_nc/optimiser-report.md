# lna_nc optimiser report

Written by `arquel optimize` (arquel/optimize.py) from the run(s) below; regenerate with
`arquel optimize designs/lna_nc --mode all --seed N --budget N --select`.

## Runs

- `fixed`: seed 1, 40 generations x 40 candidates, 1601 evaluations (1019 distinct simulated), 40 batches, 235 s
- `nsga2`: seed 1, 40 generations x 40 candidates, 1601 evaluations (1531 distinct simulated), 40 batches, 315 s
- `optuna`: seed 1, 40 generations x 40 candidates, 1600 evaluations (1600 distinct simulated), 40 batches, 324 s

Candidates that did not simulate: 1 (counted as infeasible).

Every generation is one ngspice process per bench at the typical corner (27 C, nominal trim code 3): `benches/smallsig.cir.j2` (.op, .sp, .noise, VDD .ac) and `benches/paths.cir.j2` (path gains). Candidate 0 of every run is the hand/corner-tuned `sizing.yaml` (the baseline).

## Definitions

- S21: minimum of |S21| over 0.2-4 GHz; NF: maximum over 0.5-4 GHz (the spec rows), `.noise` against 4kT0RS; minimum NF: the lowest NF over 0.5-4 GHz (the quantity of the reference's Figure 8).
- P = VDD x supply current (1.5 V), mW.
- BW: -3 dB bandwidth around the |S21| peak, log-interpolated, from the path bench's wide S21 sweep (0.01-50 GHz, 50 ohm resistive ports behind the 100 pF board DC blocks); a `*` marks a value capped at the sweep's ends.
- FOM = S21 x BW / (NF x P) with S21 the linear voltage magnitude (|S21|, from the dB figure above), BW in GHz, NF the linear noise factor, P in mW: the reference's modified FOM (its section 4.2), with our units stated.
- Path-gain mismatch: a unit current into Q1's collector node x and, separately, into the input node; the output is fitted per frequency as v(out) = a v(x) + b v(in). Path 2 (follower Q3) is H2 = a v(x), path 1 (RF divider then Q2) is H1 = b v(in), both for the collector injection. mismatch = mean over 0.5-4 GHz of |H1 + H2| / |H2| (the fraction of the first stage's collector noise left at the output: 0 = full cancellation, 1 = none); H1/H2 = mean |H1|/|H2| (< 1: under-cancelled, > 1: over-cancelled).
- Constraints (all modes): S21 >= 15 dB, NF <= 3.5 dB, S11 and S22 <= -10 dB, supply current <= 8 mA, supply rejection >= 15 dB, BW >= 4 GHz, and no npn13G2 operating-point violation (1.5 V pair invariant, model box). IIP3, P1dB and area are checked only for the candidates tried for adoption (`arquel check`).
- Fixed mode: nx3 = nx1, nx2a + nx2b = round(A nx1) <= 20, RF = (A-1) RS with the rppd length from R = (256.9 l + 70.0) / w ohm (l, w in um; fitted to an ngspice .op of the kit rppd), P2 width = (A - k3) x P1 width at the nominal code (k3 = I(Q3)/I(Q1), the Q3 allowance; k3 = 1 is P2 = (A-1) P1); objective: minimise the mismatch.
- Free mode: NSGA-II on (S21 max, NF min, P min); Optuna TPE control on FOM (max), same variables, bounds and constraints (constrained TPE).

## Baseline (candidate 0)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| baseline | baseline | 3/3/9+9 | 2/7 | 2.5u | 17.31 | 1.77 | 1.74 | 7.59 | 7.45 | -13.4 | -11.3 | 0.472 | 0.53 | 4.797 |

## Results

### fixed (1206 feasible of 1600)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| fixed-272 | fixed | 2/2/10+10 | 2/17 | 2.9u | 17.03 | 1.65 | 1.63 | 10.34 | 9.29 | -12.5 | -10.2 | 0.110 | 0.95 | 4.366  lowest max NF, lowest min NF |
| fixed-1438 | fixed | 2/2/9+8 | 2/15 | 2.3u | 15.00 | 2.00 | 1.98 | 7.14 | 12.46 | -11.5 | -11.1 | 0.094 | 0.99 | 6.193  lowest mismatch |
| fixed-1293 | fixed | 2/2/9+8 | 2/15 | 2.3u | 15.04 | 2.00 | 1.98 | 7.14 | 12.46 | -11.5 | -10.7 | 0.102 | 1.03 | 6.216  highest FOM |

### nsga2 (1185 feasible of 1599)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| nsga2-1503 | nsga2 | 3/2/9+9 | 3/7 | 3.5u | 18.32 | 1.48 | 1.46 | 10.31 | 7.22 | -16.6 | -10.1 | 0.321 | 0.68 | 4.104  lowest max NF, lowest min NF |
| nsga2-132 | nsga2 | 3/4/7+7 | 3/10 | 2.5u | 15.98 | 1.87 | 1.85 | 8.51 | 11.23 | -20.2 | -10.9 | 0.191 | 0.82 | 5.400  lowest mismatch |
| nsga2-1165 | nsga2 | 4/2/7+7 | 3/5 | 3.3u | 15.06 | 2.14 | 2.13 | 4.79 | 8.57 | -13.7 | -10.8 | 0.561 | 0.44 | 6.185  highest FOM |

### optuna (893 feasible of 1599)

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| optuna-53 | optuna | 4/4/9+9 | 4/13 | 3.65u | 17.08 | 1.64 | 1.62 | 9.95 | 7.07 | -17.1 | -10.3 | 0.374 | 0.63 | 3.476  lowest max NF, lowest min NF |
| optuna-881 | optuna | 3/6/7+7 | 4/6 | 3.35u | 15.50 | 1.93 | 1.90 | 7.25 | 13.98 | -20.4 | -10.1 | 0.122 | 0.90 | 7.365  lowest mismatch |
| optuna-1508 | optuna | 3/2/7+6 | 4/6 | 3.9u | 15.05 | 2.02 | 1.99 | 5.70 | 13.38 | -16.5 | -10.2 | 0.340 | 0.66 | 8.336  highest FOM |

Pareto front: `pareto.csv`, 311 non-dominated candidates (constrained domination over all runs: a feasible candidate dominates an infeasible one), plot `optimiser-pareto.png`.

![Pareto front](optimiser-pareto.png)

## Path-gain mismatch against minimum NF

![mismatch vs NF](optimiser-mismatch-nf.png)

- Lowest mismatch of all feasible candidates: fixed-1438 (fixed), mismatch 0.094, minimum NF 1.98 dB, max NF 2.00 dB, P 7.14 mW.
- Lowest minimum NF: nsga2-1503 (nsga2), 1.46 dB at mismatch 0.321 (H1/H2 = 0.68), P 10.31 mW.
- Lowest maximum NF (the spec row): nsga2-1503 (nsga2), 1.48 dB at mismatch 0.321.
- Rank correlation of mismatch with minimum NF over the 3285 feasible candidates: +0.31.
- Lowest minimum NF per mismatch bin (count): 0-0.1: 1.81 dB (988); 0.1-0.2: 1.63 dB (210); 0.2-0.3: 1.49 dB (120); 0.3-0.4: 1.46 dB (379); 0.4-0.5: 1.51 dB (478); 0.5-0.7: 1.54 dB (867); 0.7-1: 2.01 dB (243).
- Verdict: the lowest NF does **not** sit at the lowest mismatch: as in the reference (Figure 8, section 5.3), the best NF comes with incomplete cancellation. Reference: `000_af4d91aca5a60608.txt`, section 5.1 ("maximum first stage noise cancellation doesn't necessarily lead to best overall NF") and section 5.3 / Figure 8. We measured the mismatch; no run forced it.

## Batching benchmark (`make bench`)

16 candidates, smallsig (.op, .sp, .noise, .ac) at typ, short form: one ngspice process for all of them took 1.37 s (11.7 candidates/s); one process per candidate took 2.94 s (5.5 candidates/s): batched is **2.2x** faster (one run of `make bench`, not a timed test).

## Reference FOM values (not comparable)

Reference `000_af4d91aca5a60608.txt`, Tables 1-2 (sections 4.2 and 5.2): a **0.35 um SiGe** process at 2.5 V; its FOM units are not given and its FOM column cannot be recomputed from its tables, so these numbers stand beside ours only, never as our result. Quoted lines (line number: text) from the reference file:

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
| ours, baseline (sim, typ) | 17.31 | 7.45 | 1.77 | 7.59 | 4.797 | SG13G2 (ours) |
| ours, best FOM optuna-1508 (sim, typ) | 15.05 | 13.38 | 2.02 | 5.70 | 8.336 | SG13G2 (ours) |
| reference, Tables 1-2 | see quoted lines | | | | see quoted lines | 0.35 um SiGe, not comparable |

## Chosen candidate

Candidates tried for adoption: feasible, FOM above the baseline's, typical-corner margins at least (s21_db 1.5, nf_db 0.5, s11_db 1, s22_db 1, current_ma 1.5, supply_rejection_db 2; spec units), best FOM first, one per device family (Nx of Q1/Q3/Q2 and P1 units). Each is qualified on a copy of the design: layout area (`make area`), `arquel trim` (every corner set and temperature must pass) and `arquel check --corners typ,slow,fast --short --mc 20` (exit 0). The S21 margin is 1.5 dB because a first selection at 1.0 dB adopted optuna-1319 (FOM 7.07), which passed but sat only 0.43 dB above the limit at the slow corner with a 0.31 dB mismatch sigma (20-sample MC minimum 15.33 dB): too thin to keep.

- tried optuna-311 (FOM 6.251): layout area 0.02849 mm2, `arquel trim` exit 0, `arquel check --corners typ,slow,fast --short --mc 20` exit 0 -> PASS

**Chosen: optuna-311** (FOM 6.251 against the baseline's 4.797); written to `sizing.yaml`, `lna_nc.spice` and `trim_table.csv`.

| id | run | Nx Q1/Q3/Q2 | P1/P2 units | RF l | S21 dB | NF max dB | NF min dB | P mW | BW GHz | S11 dB | S22 dB | mismatch | H1/H2 | FOM |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| optuna-311 | optuna | 3/6/7+7 | 4/7 | 4.15u | 16.51 | 1.87 | 1.84 | 7.45 | 10.70 | -17.9 | -13.1 | 0.408 | 0.59 | 6.251 |

Against the baseline at typ: S21 -0.80 dB, max NF +0.10 dB, P -0.14 mW, BW +3.25 GHz, S22 -1.77 dB, mismatch -0.064. It wins on FOM through bandwidth and power, not on gain or NF. The layout (`make layout`, layout.png) must be regenerated from the new lna_nc.spice.

