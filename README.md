# Arquel

Arquel is a Python sizing tool for analog/RF blocks on the IHP SG13G2 open PDK. Its first block is
`designs/lna_nc`: an inductorless, noise-cancelling wideband LNA (shunt-feedback CE input, emitter
follower, cancelling CE stage; BRIEF in `../shared/BRIEF.md`), taken from hand analysis through
corner checks, trim, layout, DRC, LVS and extraction to a datasheet.

## Commands

    make lna     # the main job: size and sign off designs/lna_nc on the default spec, write its outputs
    make test    # CI (.ci/run): make tools, prints UNMET.md, pytest suite, then `make faults`

Both run on all cores (`JOBS=N` to change it). `UNMET.md` at the root is the one list of figures
not yet met; CI prints it and `make release` (bundle under `build/release/`) refuses while it
holds a row.

Both create `.venv/` from PyPI first (pinned `requirements.txt`; again only when it changes);
the extraction's `build/kpex-venv` (klayout-pex, `pex/requirements-kpex.txt`) is made the same way
from the first Python 3.12 that runs (PATH, then pyenv's versions; `KPEX_PYTHON=` to choose).
`.ci/run` first installs the Debian packages the run uses (`apt-get update`, then make,
coreutils and util-linux for `stdbuf`, `sha256sum` and `flock`). What no registry here gives is
checked by `make tools` (the first step of `make test`), which fails at once naming the missing
one: ngspice 45, KLayout, xschem, the kit at `PDK_ROOT` (default `/opt/pdk`), the kit scripts'
Python (`EDA_PYTHON`, default `$PYTHON_EXE`, which must import `klayout` for `run_drc.py` and
`run_lvs.py`) and Python 3.12. `python3` (3.11) runs the tool.

`make lna` runs, in order: `arquel handcalc` (hand sizing), `arquel size` (a short search
warm-started from the committed sizing, its best candidates qualified through layout and
extraction, the best passing one adopted; `make size` is the long search), `arquel trim` (3-bit trim code per corner
set at 0/27/85 C -> `designs/lna_nc/trim_table.csv`, `.png`), `make layout drc lvs guardcheck area`
(GDS in `build/lna_nc/layout/`, `designs/lna_nc/layout.png`), `arquel check` at every corner set
with the full benches and a 200-sample mismatch run (`build/lna_nc/check/schematic.json`,
Touchstone `.s2p` per corner under `build/lna_nc/check/`), the post-layout re-run (`make pex
postlayout`: the loss report, trim and every row at 5 corner sets x 0/27/85 C on the extracted
netlist, then the layout targets of `designs/lna_nc/postlayout.yaml`), and
`arquel datasheet` (`designs/lna_nc/datasheet.md` + `datasheet/*.png`). Every design's results
live under `build/<design>/`; JSON results and tables are written whole (temporary file and
rename), so a run killed half-way keeps the previous complete results and says which jobs did
not finish.

Other targets: `make layout drc lvs guardcheck area signoff` (layout/README.md), `make faults`
(every fault of `faults/*.patch` applied to a scratch copy and held to the failure its own check
must report, expected beside seen: tests/README.md), `make headroom` (issue 40: the HBT 1.5 V headroom attempts, each held by
`arquel check` at typ/slow/fast and laid out for its area -> `designs/lna_nc/headroom/table.md`), `make pex postlayout` (pex/README.md), `make bench` (candidates/s batched
vs per-candidate vs split over workers, and `arquel check --jobs 1` vs `--jobs nproc`, as ratios;
`BENCH_FULL=1` adds the full 5-corner + MC 200 check), `make release`.
`make size` (`arquel size designs/lna_nc`, the long closed-loop search: `SIZE_SEED`,
`SIZE_BUDGET`, `SIZE_POP`, `SIZE_ROUNDS`, `SIZE_TOP`; adopts into `sizing.yaml` with its
provenance and writes `designs/lna_nc/size-report.md`; exit 2 and the design untouched when no
candidate passes post-layout) and `make retarget` (`arquel retarget`: the same on each spec
variant of `tests/cases/specs/retarget/`, each on a copy of the design under
`build/lna_nc/retarget/`, table in `designs/lna_nc/retarget.md`).
`arquel netlist DESIGN` renders the committed sized netlist from the template and sizing.yaml
(a test holds them equal).
`make xschem` / `arquel xschem DESIGN [--sizing FILE]` netlists the xschem view
(`designs/lna_nc/xschem/`, kit symbols only, values as sizing-key expressions) with xschem in
batch and compares it device by device with the template rendered with the sizing: exit 0 equal,
1 with each difference naming the instance and the field (designs/lna_nc/xschem/README.md).
`make xschem-png` redraws its PNG (needs `xvfb-run`, apt package `xvfb`).
The bypass switch `designs/bypass_sw` (issue 16; designs/bypass_sw/README.md): `arquel switch
size|check|datasheet designs/bypass_sw`; `make switch-layout switch-drc switch-lvs switch-pex`
(layout, kit DRC with extra rules and antenna, LVS, klayout-pex extraction into
`build/bypass_sw/pex/bypass_sw_pex.spice`), `make switch-check` / `make switch-postlayout`
(every row on the schematic / the extracted view at typ, slow, fast x 0/27/85 C,
`build/bypass_sw/check/{schematic,pex}.json`), `make switch-signoff` (= `make signoff
BLOCK=bypass_sw`: DRC 0, LVS match, extraction, post-layout check; non-zero on any failure) and
`make switch-datasheet` (`designs/bypass_sw/datasheet.md` + `datasheet/*.png`). `make xschem`
compares both blocks' xschem views; `make faults` includes the switch's two faults.
`make mixer-nf` (passive-mixer NF by harmonic transfer functions on the ideal known-answer mixers,
~1 min) and `make mixer-nf-xcheck` (the same plus the seeded transient-noise cross-check at a few % scatter,
~15 min on 2 cores; `mk/mixer.mk`, `designs/mixer_iq/nf-method.md`).
The I/Q passive mixer block (`designs/mixer_iq`, issue 17; `designs/mixer_iq/README.md`):
`make mixer-size` (`arquel mixer size`: seeded search over switch width, IF cap, coupling cap and
bias resistor, mixer alone behind 50 ohm at typ/slow/fast x 0/27/85 C, every candidate laid out
for its area; writes `sizing.yaml` with provenance), `make mixer-check` (`arquel mixer check`:
every row on the LNA -> mixer bench at typ/slow/fast plus a 50-sample I/Q Monte Carlo, table
against the frozen spec, `--full` for more f_LO points), `make mixer-layout mixer-drc mixer-lvs`
(GDS, kit DRC with antenna: 0 markers, LVS deep: match); `make faults` plants the mixer's
swapped LO phases (LVS must fail) and its mis-sized Q+ switch (the I/Q rows must fail).

## The tool

| module | job |
| --- | --- |
| `arquel/spec.py` | load and validate `spec.yaml` (the specification's frozen limits beside their starting figures; the `checks:` section holds the limits of the gates that are not rows: design-review margins, the trim rule, the Monte Carlo yield target, the layout checks' limits) |
| `arquel/limits.py` | one value of a block's spec files for the Makefiles (`$(SPEC_VALUE) designs/<block> KEY`): no limit, corner list or temperature is written in `mk/*.mk` or the code (issue 38; `tests/test_limits.py`) |
| `arquel/kit_ratings.yaml` | the kit's device ratings and the npn13G2 model box, the one file they are read from, citing "SG13G2 Process Specification Rev. 1.2" and its sections; the npn13G2 1.5 V pair rule is the specification's invariant |
| `arquel/corners.py` | corner sets from the kit's cornerHBT/MOShv/RES/CAP sections (`corners.yaml`), and its named sets (`sets:` `ci`, `signoff`) the commands and Makefiles use |
| `arquel/handcalc.py` | Rin, Rout, AV and the cancellation relations; initial sizing |
| `arquel/netlist.py` | render `lna_nc.spice.j2` from `sizing.yaml` (concrete or `{param}` for batches) |
| `arquel/runner.py` | one ngspice process per corner runs a whole batch (`alterparam` + `reset`) |
| `benches/*.cir.j2` | ngspice benches: `.sp` + `.noise` + supply `.ac`, two-tone, compression, supply tone |
| `arquel/measure.py` | NF vs 4kT0RS (T0 = 290 K), IIP3 from coherent `fourier` bins, P1dB, the model box, device ratings and the maximum-input rating |
| `arquel/check.py` | `arquel check`: every row at every corner, MC, exit 0 / 2 (spec) / 1 (error); a row it cannot read fails (tests/README.md, "Gates that cannot decide fail"); the area row reads `--area` (default `build/<design>/layout/area.txt`, `make layout area`) |
| `arquel/trim.py` | `arquel trim`: code per corner and temperature |
| `arquel/size.py` | `arquel size`: search (unit-aware variables, typ + binding corner/temperature pairs at their best trim code, the last extraction's per-net capacitances and residual gap in the bench), area screen, qualification through layout/DRC/LVS/extraction/post-layout, adoption with provenance (`size-report.md`); `arquel retarget` (`make retarget`, `retarget.md`) |
| `arquel/optimize.py` | `arquel optimize --mode fixed|free` (NSGA-II, Optuna control), Pareto CSV; `--pairs slow@85,fast@0` judges each candidate also at those corner/temperature pairs, each at its best trim code (first step of issue 14) |
| `arquel/datasheet.py` | `arquel datasheet` |
| `arquel/losses.py` | `arquel losses` (`make pex`): the post-layout loss report: what each net family's wiring resistance and capacitance costs in current, S21, S11 and NF, mirror-source and emitter IR drops, branch currents against the schematic (`designs/<block>/postlayout.yaml`, `benches/oppoint.cir.j2`); `--check` holds the layout targets (`make postlayout`) |
| `arquel/switch.py` | the bypass switch: benches -> rows, `arquel switch check` (`--source pex`, `--netlist`), `arquel switch size` |
| `arquel/switch_datasheet.py` | `arquel switch datasheet`: the switch's datasheet, schematic beside post-layout |
| `arquel/executor.py` | fan-out of ngspice jobs: local pool (`--jobs`) or Dask distributed (`--scheduler`) |
| `arquel/bench.py` | `arquel bench` (`make bench`): throughput ratios from one run |
| `arquel/unmet.py` | `arquel unmet`: prints UNMET.md; `--release` builds the bundle only when it is empty |
| `arquel/xschem.py` | `arquel xschem`: netlist `designs/<block>/xschem/<block>.sch` with xschem, compare it device by device (name, model, nets in order, every parameter after evaluating the sizing expressions) with the rendered template |
| `arquel/pnoise.py` | periodic noise without PNOISE: coherent tone plans, exact Fourier integral of PWL output, harmonic transfer functions, noise-folding sum with 1/k^2 tail, F_SSB/F_DSB, averaged trnoise spectra, mixer known answers |
| `arquel/mixer.py` | `arquel mixer check|size`: the I/Q passive mixer and the LNA -> mixer front-end (`benches/mx_tran.cir.j2`, `mx_lnanoise.cir.j2`): conversion gain, IF bandwidth, I/Q gain/phase, LO leakage and LO load from one transient per f_LO, IIP3 and P1dB with products at the IF, NF by pnoise's method (a) with the LNA in front, Monte Carlo, rating check; the sizing search |
| `arquel/blocks.py` | helpers shared by the block modules (corner lists, rating probes, the LNA's rated pairs, CLI parts) |
| `arquel/mixernf.py` | `arquel mixer-nf`: ideal db50 / iq25 mixer benches (`benches/mixer_htf.cir.j2`, `mixer_trnoise.cir.j2`) run by both methods beside the derivation |
| `layout/` | KLayout generator from the sized netlist, CDL writer, guard-ring check |

## Engineering notes (what differs from the brief, and why)

- **RF = (A-1)*RS**, not (1+A)*RS: "Synthesis of a wideband SiGe noise-canceling LNA, two generations", section 2, and an ideal-element ngspice test agree
  (`designs/lna_nc/spec-freeze.md`).
- **Trim.** Binary legs on Q2 and P2 alone (the first draft) moved S21 by only 0.25 dB over all
  eight codes, against a 2 dB slow-to-typical spread: S21 is set by gm1*RF. The trim legs now add
  PMOS current to P1 (Q2 follows Q1 through their shared base, so Q2's bias is trimmed with it) and
  4x that to P2 (so Q3's current stays put). S21 moves monotonically by ~2 dB over the codes.
- **P2 below (A-1)*P1, and RE at Q3's emitter.** Q3's current is the difference I(Q2) - I(P2);
  at the textbook ratio it was ~0.5 mA, so mismatch moved S22 by 3 dB (sigma) and Q3 cut off early
  (P1dB -23.6 dBm). Q3 now runs ~1.7 mA with a ~30 ohm emitter resistor keeping Rout near 50 ohm.
- **Supply rejection.** The mirror gates are RC-filtered (10 kohm rppd, 1.35 pF MIM to VDD), Q3's
  base bias is RC-filtered, Q3's collector has a resistor and a MIM bypass so its collector-substrate
  voltage stays below 1.5 V even with the 50 mV supply tone of "Noise figure of a 900 MHz UHF RFID LNA under power/ground noise" (sections 3 and 4).
- **Compression sweep** stops at -16 dBm (6 dB above the -22 dBm limit): further overdrive cuts Q3
  off and its collector overshoots the supply. The `ratings` row judges the sweep up to the
  p1db_in limit; the levels above it only locate P1dB and give the maximum-input rating.
- **Device ratings over every transient (issue 40).** Every LNA bench probes every rated terminal
  pair of every device (`arquel/kit_ratings.yaml`, read into `arquel/measure.py` KIT_RATINGS; the npn13G2's six pairs, substrate
  included) at each DC operating point and as the largest |V| over each transient
  (`benches/_pairs_dc.j2`, `_pairs_tran.j2`): the `ratings` row of `arquel check`, which names
  device, pair, bench, input level and voltage, and the maximum-input rating per corner (the
  datasheet's "Device ratings and maximum input"). Q3's base-to-substrate pair breaks the 1.5 V
  rule at the specification's levels at every corner; the analysis and the attempts are in
  `designs/lna_nc/headroom/` (`make headroom`), the row waits in UNMET.md.
- **Post-layout retune (issue 7).** The extracted wiring on x (Q1's collector) and b3 (behind
  CHP) collapses the input loop gain gm1*Zx near 4 GHz and lifts Rin toward 120 ohm (S11 -7.4 dB
  with the first layout). Two fixes, each measured on the extraction: a placement that keeps x
  and b3 short (RF and RE inside the HBT row, CHP/RH in a row under it, the first PMOS row
  mirrored: x 63 -> 29 fF, b3 41 -> 25 fF), and a sizing with Q1 at 1.37 mA (was 0.86) and
  CHP 20 um (its 30 um bottom plate put 13 fF on b3). The sizing was searched with bench-only
  allowance capacitors on x/b3/in/out/e3, then held by `arquel trim` and by `arquel check` on
  the extracted netlist. Supply current rose from 5.0 to 7.0 mA at typ (6.5 mA after the trim
  revision below, with at most 7.7 mA at 85 C).
- **Unit HBTs for matching, and a trim that reaches slow/85 C.** The kit's mismatch model draws one
  10 % emitter-area error per npn13G2 instance whatever its Nx (`qarea = agauss(1, 0.1, 1)` in
  `sg13g2_hbt_mod_mismatch.lib`), and Q2's ~5 mA copies Q1's current through their shared Vbe: with
  one Q1 and two Q2 devices the 200-sample MC gave supply current sigma 0.60 mA, max 8.7 mA (92 %
  yield). Q1 is now 4 units of Nx 1 and Q2 4 units of Nx 4 (`q1_units`, `q2_units` in sizing.yaml;
  sigma 0.34 mA, max 7.4 mA, 100 %). With the HBT share settled, the slow/85 C trim miss was
  bandwidth, not current: S21 there is 0.5 dB low at 0.2 GHz but 1.1 dB low at 4 GHz, and the P1
  legs (triode, gate near 0.1 V) were starved by 4 um switches, so code 7 added almost nothing.
  P1 is now 3 fixed units with 16 um legs behind 8 um switches: typical current 7.0 -> 6.5 mA,
  and code 7 restores S21 to 0.52 dB (schematic) / 0.7 dB (extracted) at slow/85 C.
- **RF short in the layout: LVS and the post-layout S11 row** (the pair the brief names for this fault). A
  collector-base short makes Q1 a diode (1/gm1 to ground), which on the first layouts matched the
  input by itself (post-layout S11 -14.6 dB, S21 7.5 dB, NF 7.6 dB at typ), so an earlier runner
  counted any failing row. `make faults` now holds the fault to the S11 row alone
  (faults/lna_rfshort.patch; issue 41). With the input stabiliser (issue 22) the extraction of the
  shorted layout fails it: S11 -9.76 / -9.50 / -9.48 dB at typ / slow / fast (S21 6.9 / 6.4 /
  7.2 dB, NF 8.5 / 9.4 / 8.0 dB), where the clean extraction passes. Its margin at typ is 0.24 dB:
  a change that lifts it past -10 dB shows as the fault not caught.
- **Supply-aware NF** ("Noise figure of a 900 MHz UHF RFID LNA under power/ground noise", section 4, eq. (7)) is plotted with the 50 mV tone placed at each frequency
  and a 1 MHz resolution bandwidth; the spec row is the VDD-to-output rejection from `.ac`, checked
  against the transient spur's DFT in `tests/test_benches.py`.

- **Closed-loop sizing (issue 14): how `arquel size` brings the layout into the search.** Each
  candidate is simulated with the last qualified extraction's wiring capacitance per net added
  to the bench as bench-only capacitors (`parasitics.yaml`, `ground_fF`/`coupling_fF`, from
  kpex2spice's `c_by_pair_f`), and every figure is read through two views: the plain schematic
  (the bench minus the capacitors' own effect, `cap_effect`) and the predicted post-layout (plus
  the `residual`: extracted minus schematic-with-capacitors, measured at typ 27 C and at each
  search pair at its trim code). A row holds the worse view, and each pair's trim code is picked
  per view, as the two calibrations would. Capacitance alone closed only part of the gap: on
  the pre-size layout at typ, S21 17.46 (schematic) / 16.95 (with the capacitors) / 15.87 dB
  (extracted), S11 -17.1 / -14.0 / -11.8 dB, current 6.53 / 6.53 / 6.05 mA. The rest is wiring
  resistance: shorting every extracted resistor restores the schematic's current exactly;
  shorting only the vdd net's gives back 0.20 mA of 0.54, vss 0.10, x 0.06 (the mirror array
  with PB beside P1/P2 did not change it: -0.03 mA). With the residual taken per pair, a
  candidate's predicted S21 landed within 0.1 dB of its own extraction at typ, slow/85 C,
  fast/0 C and fast/85 C (r1-118 predicted from r1-252's extraction), where the typical-only
  residual had been 0.3-0.6 dB optimistic at slow/85 C. Also in the loop: the area (each
  candidate's generated layout is held against the area row before the minutes of DRC, LVS and
  extraction), the unit rule (Q1 and Q2 as 4 matched units, unit Nx searched; the input stabiliser's
  two widths; the mirror dummies `mpd` by the generator's rule) and the binding pairs. The
  search keeps the committed sizing's structure (input stabiliser or none; `--stabiliser` asks for it),
  and the committed sizing itself is qualified beside the searched candidates whenever its
  prediction is feasible or near it (total violation < 0.3): the extraction, not the prediction,
  decides. The allowances are those of the last extraction, of whatever layout was current then:
  after the generator or the structure changed, `--refresh` qualifies the start point first and
  refreshes them from its extraction (round 0 of the report). Issue 22's run needed it: with the
  allowances of the pre-issue-20 layout the start point was predicted 0.5 dB of S21 and 0.75 dB of
  S11 worse at slow/85 C than its own extraction, outside the 0.3 window, and nothing was qualified. Rows that `UNMET.md` lists as waiting in both views are measured and reported but
  are neither constraints nor part of the objective, as `arquel check` treats them.
  The search itself (issue 42) is a seeded trust-region local search from the committed sizing:
  each batch holds neighbours of the incumbent (each variable moved with probability
  max(0.3, 2/n) by a normal step of the radius times its range, snapped to the layout grid),
  ranked feasibility first (a feasible candidate beats any infeasible one, then the larger worst
  margin; among infeasible ones the smaller total violation); a better batch moves the incumbent
  and widens the radius (x1.6 from 0.08 of each range, at most 0.5), a batch without one narrows
  it (x0.5, at least 0.02). It replaced Optuna's TPE, whose first batch was random in the whole
  box of 19 variables, where nearly nothing meets every row at four corner/temperature pairs
  (issue 22's run: 24 evaluations, one feasible, the start point).
- **Power-down pin `pd` (issue 16).** Last pin of the subckt (`... trim2 pd`); pd at VDD (1.5 V)
  powers the block down, every bench drives it low unless it is the power-down bench. Six hv
  devices, fixed sizes in the template: XSRB (NMOS, 40 x 2/0.45 um) in RB's foot cuts the
  reference; XSPG pulls `pgm` (and `pg` through RG, which then carries no current) to vdd, so PB,
  P1, P2 and every trim leg are off; XSRT (PMOS 2/0.45) cuts RT from vdd and XSM (NMOS 1/0.45)
  holds `m`, hence Q3's base, at vss, so Q3 stays off even with `out` held at 0 V by the bypass
  switch, and no bias node floats; XPPD/XNPD make `pdb`. The reference's current obeys
  I*RB = VDD - Vsg(I), so XSRB's Ron moves it by Ron/(RB + 1/gm_PB), not Ron/RB: RB is a one-square
  rppd (~0.1 V across it), so a 10 um switch (Ron ~ RB) cost 11 % of the supply current; 80 um in
  2 um fingers has Ron ~ 11 % of RB and costs 1.7 %. Enabled cost at typ, same sizing, code 3
  (full bench form): supply current 6.532 -> 6.424 mA, S21 17.462 -> 17.411 dB, NF 1.700 ->
  1.710 dB, S11 -16.90 -> -17.08 dB, S22 -12.87 -> -12.89 dB, supply rejection 21.55 -> 21.55 dB,
  mu 0.905 -> 0.904. `arquel trim`: 15/15 pass with the same codes as before; the worst gain
  error (slow/85 C, code 7) 0.515 -> 0.558 dB. Power-down bench (`benches/powerdown.cir.j2`, in
  `arquel check` for every corner, all 8 trim codes in one process): ports DC-blocked (floating)
  and ports held to vss by 21 kohm (the bypass switch's RM in bypass mode), plus pd at 1.2 V as a
  note. Measured, 5 corner sets x 0/27/85 C: 0.18-7.4 nA (worst fast/85 C) against 50 uA; pd at
  1.2 V: <= 31 nA; held ports 0.000 V; floating ports in 0.00-0.33 V, out 0.00-1.09 V (leakage).
  The bench sets `.options rshunt=1e12`: powered down, the DC-blocked ports and the nodes between
  two off devices are defined only by junction leakage, and without it ngspice found no operating
  point (sf 27 C) or a false 26 uA one (slow 0 C); its share of the figure is < 1 nA. Layout: the
  three new nets that join the PMOS and NMOS rows get local Metal4 trunks (`PD_NETS` in
  gen_lna): 0.0394 mm2 (0.0401 with right-hand columns). Extracted (kpex, 302 s on 2 cores): the
  row holds at all 15 pairs (0.43-7.6 nA); post-layout trim 15/15, but S21 at slow/85 C is now
  15.04 dB (+0.04 dB margin, was +0.15): XSRB's Ron and the taller rows. The power-down bench
  costs ~2.5 s per corner (one ngspice process, 8 codes x 3 operating points); `arquel check
  --small-only --short` at 5 corner sets x 0/27/85 C took 3 min 39 s on 2 jobs.

- **Stability (new row beyond the brief; issue 22).** Edwards-Sinsky mu from a 10 MHz - 50 GHz
  `.sp` sweep in the small-signal bench (K and |Delta| beside it, `datasheet/stability.png`).
  Without help the two-port was only conditionally stable at 18-32 GHz at every corner: Q2's
  collector-base capacitance (16 emitters between `out` and `in`) closes the loop while S21 is
  still about 8 dB. Per-unit Q2 collector or base stoppers (the first fix, since removed from the
  template) cost the 4 GHz band edge at slow/85 C or NF: of about 1,500 stoppered sizings none
  passed after extraction (`designs/lna_nc/stability-search.md`, history). The template now
  carries an input stabiliser: a series rppd + MIM from `in` to vss (XRS, XCS; sizing keys
  `rs_w`, `cs_w`, searched by `arquel size`), lossy near the dip and a small capacitance in the
  band. It is drawn as one macro in the HBT row beside Q1's bases (MIM 5 um tall with its via
  stacks beside the plate: no added height). `designs/lna_nc/stability.md` is the note: the
  loop, the network, and mu/K/|Delta| before and after, schematic and extracted, at every corner
  set x 0/27/85 C (table and plot written by `arquel stability`).

## Parallel runs

Every command that simulates takes `--jobs N` (default `nproc`; `JOBS=` for make) and
`--scheduler tcp://HOST:PORT` (a Dask distributed scheduler whose workers see the project and
`$PDK_ROOT` at the same paths) or `--scheduler local` (a Dask `LocalCluster` on this machine).
`arquel/executor.py` gives both one interface; a job is one ngspice process (one bench at one
corner for a batch of candidates), so models still load once per process and corner.

- `arquel check`: every corner's four benches and the Monte Carlo chunks go out as one job list.
- `arquel trim`: one job per corner set x temperature (8 codes in one process).
- `arquel optimize`: each generation's population is split into one batch per worker.
- Figures do not depend on N: results are reassembled in submission order; every deck runs
  one ngspice thread (`set num_threads=1` in each bench template, whatever `--jobs` or the
  scheduler: parallel work is processes, never threads inside one ngspice); and each Monte Carlo
  sample is drawn from its own seed
  (`setseed seed*100003 + index + 1` before its `reset`), so a sample's draw does not depend on
  which chunk or process it runs in (`tests/test_executor.py` compares 6 samples in one process
  with 2 + 4 in two, and a LocalCluster check with the local pool).
- Progress: one line per finished job with an ETA from the weights of the jobs left, which holds
  when jobs finish out of order.
- The run rules (issue 21; each held in code and by `tests/test_run_rules.py`). **Threads**: one
  per deck, as above. **Folders**: no two jobs share a run folder; `runner.run_batch`,
  `runner.run_deck` (and the tests' deck helper) claim theirs for the run with an exclusive
  `flock` on `<folder>/.arquel-run.lock` (released by the kernel if the process dies), and a
  second job asking for a held folder stops with an error naming it. **Seeds**: the same seed
  gives the same figures to the last printed digit: Monte Carlo as above; the transient-noise
  method of `arquel mixer-nf` (`--seed`, run k seeded `--seed + k`) uses Gaussian sources held
  for NT (`trrandom`) seeded by `setseed` before the transient, because ngspice 45 cannot seed
  `trnoise` (its generator's pool is filled from the process id at start-up, before any
  `setseed`, `.options seed` or `rndseed` acts: tested). **Limits are counts, never seconds**: no
  subprocess call, wait or test carries a timeout or deadline; the optimiser's path bench lets a
  candidate whose DC has no solution fail after ngspice's own iteration counts (Newton, gmin and
  source stepping; the transient op is off in that deck), where a 5 s watchdog used to drop
  candidates that a busy machine had slowed. Elapsed times are still printed (progress, ETA).
- A cluster: start Dask's own scheduler and workers from the venv on machines that share this
  folder and `$PDK_ROOT` at the same paths (`.venv/bin/dask scheduler` on one host,
  `.venv/bin/dask worker tcp://HOST:8786 --nthreads 1 --nworkers N` on each), then
  `arquel check designs/lna_nc --scheduler tcp://HOST:8786 ...`. Each worker runs one ngspice
  process at a time; nothing of ours listens on a port.

### CI and `make lna` run times

CI's target (issue 21): `.ci/run` on a clean clone within 45 minutes on 2 cores. What keeps it
there: every deck runs one thread (above); the kit's DRC, LVS and kpex extraction run through
`mk/cached.sh`, which keys a run on the bytes of its inputs (the GDS, which the generators write
without timestamps; the CDL; the options; the kit script) and lets every later check of the same
layout in the build tree read the stored run folder instead of repeating it. So the clean LNA
layout is extracted once per CI run although `tests/test_pex.py`, the retarget qualification of
`tests/test_size.py` and `make faults` all read its extraction; `make faults`' DRC/LVS of a
planted layout that pytest already checked (rfshort, spacing, the switch's floatgate) costs a
copy. A crashed tool (no report written) is never stored. `ARQUEL_CACHE=off` runs everything.
The rest of the time came from the tools themselves, each measured before it changed: kpex took
11 min per LNA layout and now takes under 2 with the same netlist (pex/README.md, "kpex's run
time"); the kit's DRC runs in its one-process mode (`--mp=1`, mk/kitcheck.mk: 61 s of CPU on the
LNA against 3 min for one KLayout per rule table, the same 893 rules); SHORT's compression sweep
has 7 points where a passing design compresses (arquel/benches.py; tests/test_benches.py shows
the 11-point P1dB unchanged); `make faults` runs its fault groups side by side.
`pytest --durations=25` and `make faults` print each part's time on every CI run; the block
below is written by `python3 mk/ci_times.py README.md --ci LOG --lna LOG2` from the logs of the
runs named in it (`mk/ci_times.py` says how to take them).

<!-- ci-times:begin -->

Clean clone of e4e9452, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash -c 'time bash .ci/run; echo "exit $?"'` on the 8-core host, 2026-12-17, while `make lna` ran on cores 2-7 (sharing the host's memory and cache). Within the 45-minute target (earlier rehearsals of this issue: 57 min 37 s, 53 min 37 s, 52 min 30 s, 47 min 58 s).

| step | wall time |
| --- | --- |
| `.ci/run` in all (green) | **30 min 39 s** |
| pytest (262 passed) | 27 min 27 s |
| `make faults` (13/13 caught) | 1 min 56 s |
| the rest (apt-get, tools check, venvs, UNMET.md) | 1 min 15 s |

The 25 slowest test phases (`pytest --durations=25`):

| s | phase | test |
| --- | --- | --- |
| 940.9 | call | `tests/test_size.py::test_retarget_variant_end_to_end` |
| 385.1 | setup | `tests/test_pex.py::test_extraction_keeps_schematic_devices_and_adds_parasitics` |
| 237.1 | setup | `tests/test_mixer.py::test_typ_figures_meet_frozen_limits` |
| 177.7 | call | `tests/test_pex.py::test_loss_report_meets_layout_targets_and_catches_a_narrow_emitter_strap` |
| 142.3 | call | `tests/test_layout.py::test_fault_spacing_caught_by_drc` |
| 135.9 | call | `tests/test_pex.py::test_clean_extraction_meets_rows_at_extreme_corners_with_mismatch` |
| 129.4 | call | `tests/test_layout.py::test_mirror_array_other_sizings_sign_off[mirror_max_rc2-over0]` |
| 96.8 | setup | `tests/test_trim.py::test_invariant_every_corner_and_temperature` |
| 91.2 | call | `tests/test_check.py::test_check_ci_corners_and_mc` |
| 82.6 | call | `tests/test_layout.py::test_mirror_array_other_sizings_sign_off[mirror_one_odd-over1]` |
| 76.7 | call | `tests/test_pex.py::test_rf_short_fails_postlayout` |
| 71.8 | call | `tests/test_mixer.py::test_layout_drc_lvs_clean` |
| 60.3 | call | `tests/test_executor.py::test_dask_localcluster_matches_local` |
| 44.5 | setup | `tests/test_pnoise.py::test_db50_gain_is_two_over_pi` |
| 40.5 | setup | `tests/test_size.py::test_search_judges_pairs_at_their_best_code_and_repeats` |
| 39.1 | call | `tests/test_optimize.py::test_fixed_mode_tiny_run_holds_relations` |
| 35.8 | call | `tests/test_benches.py::test_short_compression_sweep_gives_the_eleven_point_p1db` |
| 34.5 | call | `tests/test_layout.py::test_fault_rfshort_caught_by_lvs` |
| 31.7 | call | `tests/test_switch.py::test_layout_drc_lvs_clean` |
| 28.4 | setup | `tests/test_optimize.py::test_free_mode_tiny_run` |
| 28.3 | setup | `tests/test_switch_pex.py::test_extracted_view_keeps_the_schematic_devices` |
| 26.6 | call | `tests/test_layout.py::test_fault_ringgap_caught_by_guard_check` |
| 25.2 | call | `tests/test_mixer.py::test_loswap_fault_fails_lvs` |
| 23.3 | call | `tests/test_optimize.py::test_binding_pairs_judged_at_their_best_trim_code` |
| 18.6 | call | `tests/test_layout.py::test_fault_nopcentroid_caught_by_centroid_check` |

Each planted fault's share of `make faults` (its groups run side by side, one per core; a check already run on the same GDS by pytest is read from `mk/cached.sh`'s store):

| s | fault | check |
| --- | --- | --- |
| 12 | Q2 multiplicity halved | arquel check |
| 12 | RF mis-sized (halved) | arquel check |
| 11 | RF shorted in layout | LVS |
| 74 | RF shorted in layout | post-layout |
| 10 | HBT spacing cut | DRC |
| 13 | guard ring deleted | guard check |
| 12 | guard ring broken | guard check |
| 13 | Q1/Q2 not common-centroid | centroid check |
| 14 | P1/P2 not common-centroid | centroid check |
| 18 | net opened in layout | LVS |
| 23 | Q1 mis-sized in layout | LVS |
| 12 | switch mis-sized (1/4 W) | switch check |
| 6 | switch gate floating in layout | LVS |

`make lna` from a clean clone of b3560c3 (venv included) on the 8-core host, all 8 cores for its first 33 min and cores 2-7 after, while the CI rehearsal above ran on cores 0 and 1 (its `arquel size` adopted a searched candidate, r1-0, in that clone; not committed: issue 23): **61 min 2 s** (exit 0).

<!-- ci-times:end -->

### Other run times (measured on this machine, 8 cores, 2026-12-16)

| what | wall time | note |
| --- | --- | --- |
| `make bench BENCH_FULL=1` | 6 min 13 s | prints the ratios below |

`make bench` (one run): smallsig at typ, 16 candidates: batched in one ngspice process 11.1
candidates/s, one process per candidate 5.1/s (2.19x), the batch split over 8 workers 27.5/s
(2.48x over one batch). `arquel check` short benches at 3 corner sets: `--jobs 1` 66.8 s,
`--jobs 8` 16.8 s (3.97x). Full benches at 5 corner sets + MC 200: `--jobs 1` 237.1 s,
`--jobs 8` 44.8 s (**5.29x**; target >= 5x). Measured while `--jobs 1` let ngspice use a second
OpenMP thread (every deck now runs one), so the ratio understated the gain over one core. The floor is the slowest bench of a
corner (the compression sweep, now split into two processes per corner).

### Where a corner's time went (full benches, typ, one process each)

Measured one change at a time (same deck, same corner; the second block of rows on the design
after the stability change, the last on the extracted netlist at slow):

| bench | before | after | change | figure before -> after |
| --- | --- | --- | --- | --- |
| p1db (compression sweep), typ | 225.6 s | 135.0 s | 5 ps step (was 2.5 ps) | P1dB -18.3721 -> -18.3723 dBm |
| twotone, typ | 22.0 s | 11.6 s | 5 ps step | IIP3 -8.3827 -> -8.3820 dBm |
| supply tone, typ | 8.8 s | 4.9 s | 5 ps step | spur 3.1288 -> 3.1286 mV (0.001 dB) |
| p1db, typ | 135 s (21 powers) | 103 s (14 powers; after the stability change, next row) | 14 input powers (was 21: 4 dB steps below -26 dBm) | unchanged (P1dB is interpolated between the two points around the 1 dB drop, above -26 dBm) |
| p1db, typ | 103.0 s | 50.2 s | 10 ps step (was 5 ps) | P1dB -18.6148 -> -18.6138 dBm |
| twotone, typ | 20.2 s | 10.3 s | 10 ps step | IIP3 -8.4638 -> -8.4639 dBm |
| supply tone, typ | 8.5 s | 4.6 s | 10 ps step | spur 3.1349 -> 3.1340 mV (0.002 dB) |
| p1db, extracted, slow (short) | 206.5 s | 108.0 s | 10 ps step | P1dB -18.958 -> -18.955 dBm |
| twotone, extracted, slow | 65.0 s | 37.9 s | 10 ps step | IIP3 -8.819 -> -8.820 dBm |
| supply tone, extracted, slow | 16.7 s | 10.1 s | 10 ps step | spur 4.0354 -> 4.0349 mV (0.001 dB) |
| ngspice threads | 2 (one spinning) | 1 per process in a full pool | `set num_threads` | identical |

Not a lever: KLU (`.options klu`) on the extracted two-tone deck (59.5 s both ways; and it breaks
`.noise`, KIT-NOTES), and a coarser TICER reduction of the extraction (tau 1 ps: 1887 R against
1905).

Kept: the 60 ns settling before the Fourier window (20 ns moved P1dB by 0.2 dB: the bias shift
under compression had not settled) and one ngspice process per bench and corner (model loading
is ~0.1 s of a deck; not the waste).

## Libraries

All named libraries are served from PyPI and pinned in `requirements.txt`: numpy, scipy, pymoo,
optuna, spicelib, Jinja2, scikit-rf, pytest, PyYAML, matplotlib, and Dask `distributed` (with
`dask`). No substitute was needed.
(spicelib is installed but the runner drives ngspice directly: one process per corner with a
control-script loop, which spicelib's one-run-per-netlist model does not give.)
