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
