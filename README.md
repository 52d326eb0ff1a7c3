# Arquel

Arquel is a Python sizing tool for analog/RF blocks on the IHP SG13G2 open PDK. Its first block is
`designs/lna_nc`: an inductorless, noise-cancelling wideband LNA (shunt-feedback CE input, emitter
follower, cancelling CE stage; BRIEF in `../shared/BRIEF.md`), taken from hand analysis through
corner checks, trim, layout, DRC, LVS and extraction to a datasheet.

## Commands

    make lna     # the main job: size and sign off designs/lna_nc on the default spec, write its outputs
    make test    # CI (.ci/run): pytest suite, then `make faults`

Both create `.venv/` from PyPI first (pinned `requirements.txt`; again only when it changes).
Needs `python3` 3.11, ngspice 45, KLayout and the kit at `PDK_ROOT` (default `/opt/pdk`);
`/opt/eda/bin/python` runs the kit's DRC/LVS scripts.

`make lna` runs, in order: `arquel handcalc` (hand sizing), `arquel trim` (3-bit trim code per corner
set at 0/27/85 C -> `designs/lna_nc/trim_table.csv`, `.png`), `make layout drc lvs guardcheck area`
(GDS in `build/layout/`, `designs/lna_nc/layout.png`), `arquel check` at every corner set with the
full benches and a 200-sample mismatch run (`build/check/schematic.json`, Touchstone `.s2p` per
corner under `build/check/`), the post-layout re-run where extraction is available, and
`arquel datasheet` (`designs/lna_nc/datasheet.md` + `datasheet/*.png`).

Other targets: `make layout drc lvs guardcheck area signoff` (layout/README.md), `make faults`
(planted faults table), `make pex postlayout` (pex/README.md), `make bench` (batched vs
per-candidate ngspice throughput).

## The tool

| module | job |
| --- | --- |
| `arquel/spec.py` | load and validate `spec.yaml` (frozen limits beside the brief's figures) |
| `arquel/corners.py` | corner sets from the kit's cornerHBT/MOShv/RES/CAP sections (`corners.yaml`) |
| `arquel/handcalc.py` | Rin, Rout, AV and the cancellation relations; initial sizing |
| `arquel/netlist.py` | render `lna_nc.spice.j2` from `sizing.yaml` (concrete or `{param}` for batches) |
| `arquel/runner.py` | one ngspice process per corner runs a whole batch (`alterparam` + `reset`) |
| `benches/*.cir.j2` | ngspice benches: `.sp` + `.noise` + supply `.ac`, two-tone, compression, supply tone |
| `arquel/measure.py` | NF vs 4kT0RS (T0 = 290 K), IIP3 from coherent `fourier` bins, P1dB, invariants |
| `arquel/check.py` | `arquel check`: every row at every corner, MC, exit 0 / 2 (spec) / 1 (error) |
| `arquel/trim.py` | `arquel trim`: code per corner and temperature |
| `arquel/optimize.py` | `arquel optimize --mode fixed|free` (NSGA-II, Optuna control), Pareto CSV |
| `arquel/datasheet.py` | `arquel datasheet` |
| `layout/` | KLayout generator from the sized netlist, CDL writer, guard-ring check |

## Engineering notes (what differs from the brief, and why)

- **RF = (A-1)*RS**, not (1+A)*RS: reference section 2 and an ideal-element ngspice test agree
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
  voltage stays below 1.5 V even with the 50 mV supply tone of reference 001.
- **Compression sweep** stops at -16 dBm (6 dB above the -22 dBm limit): further overdrive cuts Q3
  off and its collector overshoots the supply, which would break the 1.5 V invariant in the bench
  rather than in use.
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
- **RF short in the layout is caught by LVS and by the post-layout gain and NF, not by S11.**
  A collector-base short makes Q1 a diode (1/gm1 to ground), which matches the input by itself:
  post-layout S11 -14.6 dB, S21 7.5 dB, NF 7.6 dB at typ. `make faults` counts the fault caught
  post-layout when the faulty extraction fails a row the clean one passes.
- **Supply-aware NF** (reference 001, eq. 7) is plotted with the 50 mV tone placed at each frequency
  and a 1 MHz resolution bandwidth; the spec row is the VDD-to-output rejection from `.ac`, checked
  against the transient spur's DFT in `tests/test_benches.py`.

## Libraries

All named libraries are served from PyPI and pinned in `requirements.txt`: numpy, scipy, pymoo,
optuna, spicelib, Jinja2, scikit-rf, pytest, PyYAML, matplotlib. No substitute was needed.
(spicelib is installed but the runner drives ngspice directly: one process per corner with a
control-script loop, which spicelib's one-run-per-netlist model does not give.)
