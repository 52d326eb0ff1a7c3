# Tests

`make test` runs `pytest` over this folder (two xdist workers, longest files first:
`conftest.py`), then `make faults`. A missing tool or kit fails a test by name; nothing is skipped.

## Planted faults (issue 41)

A planted fault is a patch under `faults/`, never a switch, flag or variable in the product
(`tests/test_faults.py` searches `arquel/`, `layout/`, `pex/`, `benches/`, `mk/` and the Makefile
for one and fails naming the file and line). Each patch's first two lines say what it breaks
(`Deliberate test bug: ...`) and what must catch it (`Caught by: ...`). `faults/scratch.py`
copies the checkout into `build/faults/<name>/tree` (or `build/test_faults/<name>/tree` for a
test: `conftest.planted`), makes the copy a git repository of its own and applies the patch there
with `git apply --check`, then `git apply`; a patch that no longer applies fails the run naming
it. Commands run in the copy import the copy's own `arquel` package (PYTHONPATH) and share the
checkout's DRC/LVS/extraction store (`mk/cached.sh`), so a layout pytest already checked costs a
copy in `make faults`.

A fault is caught only when the check meant for it ran to its verdict in the planted copy and
reported the expected failure, and the same check passes on a clean copy:

| check | verdict read from | caught when |
| --- | --- | --- |
| LVS | the kit's `run_lvs.log`; the port order from the LVS gate's line (`layout/lvs_gate.py`) | "Netlists don't match", or for a port swap the gate's "schematic port order" line (clean: "Congratulations! Netlists match." and the gate passing) |
| DRC | the `*_full.lyrdb` report (XML) | a marker of the named rule (clean: no marker) |
| guard check | `layout/guard_check.py`'s lines | a FAIL "no closed contacted p+ ring" line for Q1 and for Q2 units (clean: PASS) |
| centroid check | `layout/centroid_check.py`'s lines | the named pair's line FAIL (clean: ok) |
| spec row | `arquel check` / `arquel switch check` / `arquel mixer check` table | that row FAIL (clean: that row PASS) |

A crash, a missing tool, a missing or unparsed report gives no verdict: the fault is "not
caught" and fails the run, whatever the exit code. Two patches plant such errors in the checks
themselves and `make faults` requires both to come out "not caught"; `tests/test_faults.py`
plants them too, with the cut reports of `tests/cases/faults/` (a DRC report's first 4 KB, an
LVS log cut before its verdict) and a KLayout that is not there. A fault that its check does not
catch may wait only as a row of `UNMET.md` (row `planted fault <name> (<check>)`): it prints as not caught,
waiting.

### The faults of `make faults` (every landing, every block; the list is fixed)

| patch | block | check | expected failure |
| --- | --- | --- | --- |
| `lna_q2_halved.patch` (netlist: Q2 units Nx 4 -> 2) | lna_nc | `arquel check` typ/slow/fast | nf row FAIL |
| `lna_rf_halved.patch` (netlist: RF l 3u -> 1.5u) | lna_nc | `arquel check` typ/slow/fast | s21 row FAIL |
| `lna_rfshort.patch` (gen_lna: Metal1 across RF's pads) | lna_nc | LVS | Netlists don't match |
| `lna_rfshort.patch` | lna_nc | extraction + `arquel check` typ | s11 row FAIL |
| `lna_nostabcap.patch` (gen_lna: stabiliser MIM left out) | lna_nc | LVS | Netlists don't match |
| `lna_nostabcap.patch` | lna_nc | extraction + `arquel check` typ | stability row FAIL |
| `lna_spacing.patch` (gen_lna: two HBTs 1.5 um into each other) | lna_nc | kit DRC | Act.b marker (two npn13G2 pushed together: no npnG2 rule fires first, layout/README.md) |
| `lna_noguard.patch` (gen_lna: no guard ring) | lna_nc | guard check | Q1, Q2: no closed ring |
| `lna_ringgap.patch` (gen_lna: 1 um gap in the ring) | lna_nc | guard check | Q1, Q2: no closed ring |
| `lna_nocentroid.patch` (gen_lna: Q1/Q2 units grouped) | lna_nc | centroid check | Q1* vs Q2* FAIL |
| `lna_nopcentroid.patch` (ccorder: P1/P2 units grouped) | lna_nc | centroid check | P1* vs P2* FAIL |
| `lna_open_net.patch` (layout netlist: RF's in end on its own net) | lna_nc | LVS against the clean schematic | Netlists don't match |
| `lna_q1_missized.patch` (layout netlist: a Q1 unit Nx 1 -> 2) | lna_nc | LVS against the clean schematic | Netlists don't match |
| `lna_sch_rf_step.patch` (schematic copy: RF l 3u -> 3.005u) | lna_nc | LVS of the clean layout against it | Netlists don't match |
| `lna_sch_ports_swapped.patch` (schematic copy: `in` <-> `out` in `.subckt`) | lna_nc | LVS of the clean layout against it | the gate's port-order line (the deck matches) |
| `sw_missized.patch` (netlist: XS1/XS2 at 1/4 W) | bypass_sw | `arquel switch check` typ/slow/fast | il row FAIL |
| `sw_floatgate.patch` (gen_switch: XS1's gate unrouted) | bypass_sw | LVS | Netlists don't match |
| `sw_sch_w_step.patch` (schematic copy: XS1 W 140u -> 140.005u) | bypass_sw | LVS of the clean layout against it | Netlists don't match |
| `sw_sch_ports_swapped.patch` (schematic copy: `rfin` <-> `rfout`) | bypass_sw | LVS of the clean layout against it | the gate's port-order line |
| `mx_missized.patch` (template: XMQP m=4) | mixer_iq | `arquel mixer check --iq-only --mc 10` | iq_gain row FAIL |
| `mx_loswap.patch` (gen_mixer: two LO phases swapped) | mixer_iq | LVS | Netlists don't match |
| `mx_sch_cip_step.patch` (schematic copy: XCIP w 20u -> 20.005u) | mixer_iq | LVS of the clean layout against it | Netlists don't match |
| `mx_sch_ports_swapped.patch` (schematic copy: `lo_ip` <-> `lo_qp`) | mixer_iq | LVS of the clean layout against it | the gate's port-order line |
| `lna_noguard.patch` + `guard_check_crash.patch` | runner | guard check | not caught (no verdict) |
| `lna_spacing.patch` + `drc_report_truncated.patch` | runner | kit DRC | not caught (report unparsed) |

### Faults applied by the test that needs them

| patch | test | expected failure |
| --- | --- | --- |
| the layout patches above (not `mx_missized.patch`: `make faults` alone runs its I/Q check) | `tests/test_layout.py`, `test_switch.py`, `test_mixer.py` | the same verdicts as `make faults` |
| `lna_rfshort.patch`, `lna_narrowe.patch` (every HBT emitter strap at the minimum width) | `tests/test_pex.py` | RF short: the strict extraction refuses it, post-layout S21 collapses; narrow straps: the loss report misses its layout targets |
| `kpex_nearest_left_out.patch` (the kpex speed patch skips each site's nearest neighbour) | `tests/test_pex.py` | `kpex_rc.py --selfcheck` exit 1, cells differ |
| `bench_pd_low.patch` (power-down bench drives pd low) | `tests/test_powerdown.py` | powerdown_current row FAIL, exit 2 |
| `mixernf_src_x2.patch` (method (b) doubles the source noise) | `tests/test_pnoise.py` | pooled NF outside the known answer's tolerance |
| `pnoise_no_tail.patch` (folding sum without its 1/k^2 tail) | `tests/test_pnoise.py` | NF outside the known answer's tolerance |
| `guard_check_crash.patch` | `tests/test_faults.py` | not caught |

Other tests edit a netlist or a sizing in their own temporary folder (`tests/test_check.py`,
`test_benches.py`, `test_xschem*.py`, `test_powerdown.py`'s bypassed reference switch): those are
inputs of one test, not switches of the product.

## LVS: the gate and the damage cases (issue 37)

The LVS gate of every block is the kit deck's verdict plus the block's interface
(`layout/lvs_gate.py`, called by `mk/kitcheck.mk`'s `kit_lvs`): the schematic CDL's `.SUBCKT` port
names and order against `designs/<block>/interface.yaml` (the order its benches and parent cells
connect by), and the layout's pin labels (the extracted `.SUBCKT` line) one for one against the
same list. `tests/test_lvs_gate.py` holds: the clean LNA passes; an empty layout, a layout with the
`trim2` label removed and a schematic with `in`/`out` swapped each fail (real kit LVS runs); a log cut
before its verdict line, a missing log, an extracted netlist with no device, a missing or doubled
pin, and an unparsed interface file each fail.

`make faults` also damages a copy of each block's schematic netlist two ways (`*_sch_*.patch`,
applied to a scratch copy; issue 41) and requires LVS alone to fail each against the block's
clean layout (drawn from the committed netlist: the GDS that DRC and the layout checks pass), the
clean copy matching:

| block | damage | tolerance stepped past, and where it was read |
| --- | --- | --- |
| lna_nc | RF (rppd) `l` 3u -> 3.005u | none for rppd: the kit deck (`$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/rule_decks/custom_devices.lvs`) sets `EqualDeviceParameters` tolerances only for inductors (5 % on w, s, d; line 84) and diodes (1 % on A, P; line 140), so rppd, MOS and MIM parameters compare exactly; one step is the kit's 5 nm manufacturing grid |
| lna_nc | `in` <-> `out` in `.SUBCKT lna_nc` | the deck matches pins by name (it says "match"): caught by the gate's port-order check |
| bypass_sw | MS1 (sg13_lv_nmos) `W` 140u -> 140.005u | none for MOS (as above): one 5 nm step |
| bypass_sw | `rfin` <-> `rfout` | port order (gate) |
| mixer_iq | CIP (cap_cmim) `w` 20u -> 20.005u | none for MIM (as above): one 5 nm step |
| mixer_iq | `lo_ip` <-> `lo_qp` | port order (gate) |

## Gates that cannot decide fail (issue 38)

A gate that cannot read its input fails, naming the row or check, the corner, the bench and the
file: a figure that is missing or not a finite number is "not measured" and fails the run (exit 2)
unless UNMET.md lists the row, which then prints as waiting, never as a pass; the one exception is
a large-signal row under `--small-only`, which prints "not run (--small-only)" (not run by the
user's request). Every limit, corner set and temperature the modules and `mk/*.mk` use is read from
the block's `spec.yaml` (`checks:`) and `corners.yaml` (`sets:`), mixer_iq's from its
`checks.yaml` (its spec.yaml and corners.yaml bytes key the CI-form fixture), the kit's device
ratings from `arquel/kit_ratings.yaml` (citing "SG13G2 Process Specification Rev. 1.2" and its
sections); `tests/test_limits.py` holds what the modules and the Makefiles use against those
files and scans `arquel/`, `layout/` and `mk/` for a limit written as a literal (file:line).

| gate | input removed or garbled | seen | test |
| --- | --- | --- | --- |
| each LNA spec row's reader (`arquel check` table) | a figure None, NaN or inf, at any corner (not only the first) | the row FAIL (not measured), naming the bench and file; exit 2 | `test_gates.py::test_lna_row_missing_or_not_finite_fails`, `::test_lna_nan_at_one_corner_of_several_fails` |
| large-signal rows under `--small-only` | iip3/p1db_in not run; a NaN there | "not run (--small-only)", no failure; the NaN fails | `test_gates.py::test_lna_large_signal_rows_under_small_only_are_not_run_not_failed` |
| supply row | the op file without v(vdd) at the block's pin; the pin 10 mV off | an error naming the op file; the equal row FAIL | `test_gates.py::test_supply_row_reads_the_pin_and_fails_without_it` |
| stability | a NaN in mu; a sweep without the row's band | the row FAIL; an error | `test_gates.py::test_stability_row_with_a_nan_mu_fails`, `::test_stability_band_outside_the_sweep_is_an_error` |
| area row (`arquel check --area`) | area.txt missing, without `= X mm2`, NaN or zero | FAIL naming the file and `make layout area` | `test_gates.py::test_area_row_missing_or_unparsed_report_fails` |
| area check (`layout/area.py`) | no limit, an empty one (a failed spec read), a non-number | exit 1, no report written | `test_gates.py::test_area_check_without_its_limit_fails` |
| DRC count (`layout/lyrdb_count.py`) | a report cut short, without `<items>` or `<categories>`, not XML, a marker without its rule, missing, none given, an unmatched glob | exit 2, FAIL naming the file | `test_gates.py::test_drc_count_fails_on_a_report_it_cannot_read` |
| LVS verdict (`layout/lvs_gate.py`) | a log cut before its verdict, a missing log, an extraction with no device, a missing or doubled pin, an unparsed interface | fail | `test_lvs_gate.py` (issue 37, above) |
| guard ring (`layout/guard_check.py`) | no max_gap, an empty one | exit 1 naming max_gap | `test_gates.py::test_guard_check_without_its_gap_fails` |
| centroid (`layout/centroid_check.py`) | no limit, grid or groups; an instance of a checked group whose weight (Nx or w) cannot be read | exit 1 (the weight names the instance), never weight 1 | `test_gates.py::test_centroid_check_without_limits_or_with_an_unreadable_weight_fails` |
| device ratings (`arquel/kit_ratings.yaml`) | the file missing; a section, a figure or its document section missing; a NaN; a box low above high | an error naming the file and field | `test_gates.py::test_kit_ratings_file_garbled_fails` |
| the HBT 1.5 V rule and the ratings row | an operating-point value missing; nothing to judge; a transient probe missing | an error (KeyError naming the pair; "no bench entry"); pair_volts raises | `test_gates.py::test_hbt_rule_and_ratings_fail_on_a_missing_probe`, `test_ratings.py` |
| Monte Carlo yield | an errored sample; a chunk that came back short; a NaN figure; no sample | counted as failed (yield over the samples asked for) and listed; no sample an error | `test_gates.py::test_mc_yield_counts_errored_and_missing_samples_as_failed` |
| trim rule (table) | trim_table.csv missing, a line unparsed, a code outside 0..7, an empty table, the corner/temperature asked not in it | exit 1 naming the file (and the corner), unless `--code N` | `test_gates.py::test_trim_table_missing_garbled_or_without_the_corner_is_an_error`, `::test_arquel_check_without_a_trim_table_exits_1` |
| trim rule (calibration) | a code whose simulation errored | the calibration stops naming the code, corner and folder (no choice among the codes that ran) | `test_gates.py::test_trim_calibration_stops_on_a_code_that_did_not_simulate` |
| layout targets (`arquel losses --check`) | a NaN gap; the pair's row missing from the post-layout results; a NaN there | the target FAIL; an error | `test_gates.py::test_layout_targets_nan_or_missing_pair_fail` |
| the switch's rows | a row None ("not run") or NaN at a pair not the first; the area report missing; area_combined not listed in UNMET.md | the row FAIL (not measured at that pair); transient rows under `--small-only` "not run" | `test_gates.py::test_switch_row_missing_or_nan_at_any_pair_fails`, `::test_switch_area_and_area_combined_fail_unless_waiting` |
| the switch's mode_time | an empty settle window; a gain still moving when the window ends | an error ("cannot decide"); a settle time past the window (the bench watches each edge for the row's limit and 20 periods) | `test_gates.py::test_switch_mode_time_empty_window_cannot_decide` |
| the mixer's rows | a row (report rows too) None or NaN at any corner; no Monte Carlo for the I/Q rows; the area report missing; area_combined not listed | the row FAIL unless UNMET.md lists it | `test_gates.py::test_mixer_row_missing_or_nan_fails` |
| the spec files | no `checks:` section, a field missing, garbled or out of range; a corner set missing or naming an unknown corner | an error naming the file and field | `test_gates.py::test_checks_section_missing_or_garbled_fails` |
| the Makefiles' reads (`arquel/limits.py`) | a key not in the spec files | exit 1, nothing on stdout: the recipe passes an empty value every consumer refuses | `test_gates.py::test_a_key_the_makefiles_read_that_is_not_there_prints_nothing_and_fails` |
| no limit written in code | a limit changed in code or a Makefile; a literal limit planted in a copy | the values held against the spec files differ; the scan names file:line | `test_limits.py` |

## Every datasheet figure checked by a second route (issue 25)

Each figure that `designs/*/datasheet.md` reports, recomputed at typ and at the corner (or
corner/temperature pair) where the datasheet reports the row's worst, by a route of its own:
the tests' own ngspice decks (`tests/second_route.py`: explicit 50 ohm source and load resistors
where the benches use ports, a noisy source resistor at 290 K, complex Fourier bins, the
committed netlist of the block) against the product run (same grid: tight) and against the
number printed in the datasheet (FULL bench form: within the stated tolerance). Tolerances are
in each test's docstring; the corners follow the datasheet's worst column (a new worst corner
is run without editing the test). The mixer (`designs/mixer_iq`) has no datasheet yet: nothing
to check.

| figure | computed by | checked by | tolerance |
| --- | --- | --- | --- |
| LNA supply | corner's VDD (bench source) | `test_second_route_lna_small.py::test_supply_and_current_op_against_transient_average`: the DUT's vdd at .op | 1e-9 V; datasheet to its 2 decimals |
| LNA supply_current (typ, slow) | `.op` -I(VDD) (smallsig) | same test: average of -I(VDD) over whole periods of a transient (Fourier DC term) | 0.5 %; datasheet 0.006 mA |
| LNA S21, S11, S22 (typ, slow, fast) | `.sp`, band extreme (`check.figures`) | `::test_s_parameters_ac_two_port_against_sp[s21,s11,s22]`: `.ac` per driven port with explicit terminations and the two-port formulas; extreme on the same grid and on a 20 MHz grid holding the band edges | 0.01 dB same grid (frequency equal); 0.5 dB to the band's true extreme; datasheet nearer the worst than the best |
| LNA NF (typ, slow) | `.noise` vs 4kT0RS | `::test_nf_noise_against_sp_and_hand_formula`: `.sp` NF brought to 290 K, and N_out / (4 k T0 RS \|H\|^2) with the source resistor at 290 K | 0.01 dB over 0.1-5.6 GHz; datasheet 0.5 dB |
| LNA supply-aware NF curve (typ) | `measure.supply_aware_nf` (.noise + .ac transfer x tone) | `::test_supply_aware_nf_by_injected_supply_noise`: the tone's PSD injected as supply noise in `.noise` | 0.01 dB with the transfer on the .sp grid; 1 dB as plotted (finding 2) |
| LNA supply_rejection (typ, slow) | `.ac` VDD -> out, band minimum | `::test_supply_rejection_ac_against_dft_at_three_frequencies`: DFT of a 50 mV supply-tone transient at 0.2, 0.9, 4 GHz (the band's worst among them) | DFT vs .ac 0.5 dB; figure and datasheet 0.5 dB of the band's worst (finding 1) |
| LNA stability mu (typ, fast); K, \|Delta\| (plot) | `measure.stability` on the .sp sweep | `::test_stability_mu_k_delta`: `.ac` two-port S on the same grid and on 100/decade to 50 GHz; scikit-rf's K; direct search for \|Gamma_in\| >= 1 over passive loads at the worst frequency | mu 5e-4 same grid, 0.01 fine grid, datasheet 0.015; search 3e-3; K 1e-9 |
| LNA iip3 (typ, fast) | two-tone transient, coherent bins | `test_second_route_lna_large.py::test_iip3_two_tone_against_one_tone_polynomial`: one-tone transients at 2 GHz, complex fundamental G = g0 + g1 A^2, A_IIP3^2 = \|g0/g1\| | 1 dB |
| LNA p1db_in (typ, fast) | one-tone power sweep, interpolated drop | `::test_p1db_one_tone_against_polynomial_and_a_transient_at_the_reported_level`: the polynomial's 1 dB point; a transient at the reported level | 1 dB; drop 1 +- 0.25 dB |
| LNA ratings: maximum input (typ) | `check.ratings_summary` over the compression sweep | `::test_maximum_input_rating_by_transients_either_side`: transients 1 dB either side (a bound: at its level) probing every rated pair | inside / beyond the rating |
| LNA ratings: violations count | `check.ratings_summary` | `tests/test_ratings.py` (planted transients, one pair 10 mV past / inside its rating, through the benches' probe template) | 10 mV |
| LNA powerdown_current | `benches.powerdown` .op, worst of 8 codes x 2 port states | not checked: not written in this round (route meant: a DC sweep of pd from the powered-up solution, which would also catch a false operating point) | - |
| LNA area | `layout/area.py` (KLayout bbox of the GDS) | not checked by a second route: not written in this round (route meant: the generator's printed bbox against a GDS read without KLayout); `tests/test_layout.py::test_clean_layout_area` holds the limit | - |
| LNA Monte Carlo mean / sigma / yield | `check.mc_summary` | `test_second_route_mc.py::test_mc_statistics_recomputed_from_the_stored_samples` (4-sample fixed-seed run: statistics module, yield counted per sample) and `::test_datasheet_prints_the_mc_mean_and_sigma` | 1e-9 relative; yield exact; printed 0.006 |
| LNA post-layout columns, post-layout MC, trim table, loss report, power-down table | the same code on the extracted netlist / `arquel trim` / `arquel losses` | not checked by a second route: needs the extraction (minutes of kpex) or the 15-pair trim run, outside the 3-minute budget; the schematic typ and worst routes above cover the same code | - |
| LNA reference figures (another process) | quoted from the reference's Table 2 | not ours: `tests/test_references.py` reads them from the document | - |
| switch il, s11_bypass, s22_bypass (typ, slow@85C) | `.sp` band extremes (`switch.smallsig`) | `test_second_route_switch.py::test_bypass_s_parameters_by_ac_two_port[...]`: `.ac` two-port, explicit terminations, 20 MHz grid with edges | 0.1 dB; nearer the worst than the best |
| switch supply_current (typ, fast@85C) | `.op` I(vdd) + I(en) | `::test_bypass_supply_current_op_against_transient_average` | 2 % (+1e-6 mA printed) |
| switch iip3 (typ, slow@85C) | two-tone transient | `::test_bypass_iip3_from_one_tone_polynomial_and_p1db_bound`: one-tone polynomial at 2 GHz | 1 dB |
| switch p1db_in (a bound, +2 dBm) and ratings (0) | compression sweep; rating probes | same test: a transient at +2 dBm moves the gain < 1 dB against -20 dBm, every rated pair inside | < 1 dB; margin > 0 |
| switch mode_time (typ, slow@0C) | per-period lock-in after the en edges | `::test_mode_time_from_the_analytic_signal_envelope`: band-passed analytic-signal envelope, same edges | ratio 0.55-1.8 (finding 4) |
| switch nf_delta, s21_delta, lna_rows, stability (typ, slow@85C, fast@0C) | `switch.lna_mode` (.sp, .noise) | `::test_lna_mode_deltas_rows_and_mu`: LNA alone beside LNA + switch, explicit terminations, hand-formula NF, mu on 100/decade to 50 GHz and the direct load search | 0.015 dB; rows exact; mu 0.005, search 3e-3 |
| switch area | `layout/area.py` | not checked by a second route: not written in this round; `tests/test_switch.py::test_layout_drc_lvs_clean` holds the limit | - |
| switch area_combined | none (not laid out whole; UNMET.md) | no figure to check | - |
| switch post-layout columns | the same code on the extraction | not checked: extraction outside the budget | - |

Findings of the second routes. Findings 1-3 are mended since in the LNA's small-signal bench (`benches/smallsig.cir.j2`, `arquel/benches.py`): the three sweeps stop on `.sp`'s grid (a grid mismatch is now an error in `measure.small_signal`), and every band edge of the spec rows (0.2, 0.5, 4 GHz; 50 GHz for stability) is a one-point analysis merged into the sweeps; `arquel check` at typ then gives supply rejection 21.17 dB (4 GHz) and S11 -16.91 dB (0.2 GHz), the second routes' figures. What the routes found:

1. **Supply rejection is read off the wrong frequencies.** ngspice's `ac dec 20 1e8 6e9` spreads
   its points to end on 6 GHz, while `sp dec` / `noise dec` put them on 1e8 * 10^(k/20) and stop
   at 5.62 GHz: `check.figures` pairs the `.ac` transfer with the `.sp` frequencies point by point.
   At typ the reported band minimum (SHORT) is 20.71 dB, the rejection at 4.22 GHz (out of band);
   the band's true worst is 21.17 dB at 4.0 GHz (datasheet, FULL: 21.01). At slow the reported
   17.39 dB misses the band's worst, 17.24 dB at 0.2 GHz (datasheet 17.28).
2. The supply-aware NF curve pairs the same two grids: up to 0.5 dB off at the top of the band
   (exact, 1e-6 dB, when the transfer is taken on the .sp frequencies).
3. **Band edges are not grid points.** S11 at typ: reported -17.26 dB (SHORT, 0.224 GHz) and
   -17.03 dB (datasheet, FULL, 0.2075 GHz) against -16.91 dB at 0.2 GHz; at fast -14.47 / -14.33
   against -14.26 dB. The stability sweep stops at 44.7 GHz (its band ends at 50 GHz; mu there
   1.10 at typ, above the minimum).
4. Mode time, falling edge at typ: 7.0 ns by the band-passed analytic-signal envelope against the
   datasheet's 11 ns by the per-period lock-in (both far inside 1 us).
5. At typ the ratings row's maximum input is at or below -36 dBm, the compression sweep's lowest
   level: Q3's base-to-substrate pair is 1.457 V at DC (the UNMET ratings row, issue 40).
6. For noise decks: ngspice's resistor instance parameter `temp=` did not give the resistor's
   noise at that temperature (a 50 ohm divider read 317 K for `temp=16.85`); `dtemp=` did
   (`second_route.T0_C`). A DC sweep is not the switch's RF circuit: its gates follow the
   channel through RG at 2 GHz, not at DC (a DC polynomial gives IIP3 ~19 dBm against 31.7).
