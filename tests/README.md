# Tests

`make test` runs `pytest` over this folder (two xdist workers, longest files first:
`conftest.py`), then `make faults`. A missing tool or kit fails a test by name; nothing is skipped.

## LVS: the gate and the damage cases (issue 37)

The LVS gate of every block is the kit deck's verdict plus the block's interface
(`layout/lvs_gate.py`, called by `mk/kitcheck.mk`'s `kit_lvs`): the schematic CDL's `.SUBCKT` port
names and order against `designs/<block>/interface.yaml` (the order its benches and parent cells
connect by), and the layout's pin labels (the extracted `.SUBCKT` line) one for one against the
same list. `tests/test_lvs_gate.py` holds: the clean LNA passes; an empty layout, a layout with the
`trim2` label removed and a schematic with `in`/`out` swapped each fail (real kit LVS runs); a log cut
before its verdict line, a missing log, an extracted netlist with no device, a missing or doubled
pin, and an unparsed interface file each fail.

`make faults` also damages a copy of each block's schematic CDL two ways and requires LVS alone to
fail each against the block's clean layout (the GDS that DRC and the layout checks pass), the
undamaged copy matching (`faults/lvs_damage.py`, a fixed list):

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
