# Tests

`make test` (CI, `.ci/run`) runs this suite with two pytest workers, then `make faults`. A
missing tool fails its test with the tool's name; nothing is skipped.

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
| LVS | the kit's `run_lvs.log` | "Netlists don't match" (clean: "Congratulations! Netlists match.") |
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

The brief's "one device's W or L just past the LVS deck's tolerance in a copy of the schematic
netlist" is the `*_sch_w_past.patch` of each block: the kit deck compares MOS W and L exactly and
the CDL writer carries 1 nm, so 1 nm past is the smallest difference there is. Its "two ports
swapped in the subcircuit line" is not in the list: the kit LVS matches pins by name, so a swap
of the order alone still gives "Congratulations! Netlists match." (tried on bypass_sw, issue 41);
UNMET.md holds it.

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
| `lna_sch_w_past.patch` (schematic copy: XPB W 14u -> 14.001u) | lna_nc | LVS of the clean layout against it | Netlists don't match |
| `sw_missized.patch` (netlist: XS1/XS2 at 1/4 W) | bypass_sw | `arquel switch check` typ/slow/fast | il row FAIL |
| `sw_floatgate.patch` (gen_switch: XS1's gate unrouted) | bypass_sw | LVS | Netlists don't match |
| `sw_sch_w_past.patch` (schematic copy: XS1 W 140u -> 140.001u) | bypass_sw | LVS of the clean layout against it | Netlists don't match |
| `mx_missized.patch` (template: XMQP m=4) | mixer_iq | `arquel mixer check --iq-only --mc 10` | iq_gain row FAIL |
| `mx_loswap.patch` (gen_mixer: two LO phases swapped) | mixer_iq | LVS | Netlists don't match |
| `mx_sch_w_past.patch` (schematic copy: XMIP W 2.5u -> 2.501u) | mixer_iq | LVS of the clean layout against it | Netlists don't match |
| `lna_noguard.patch` + `guard_check_crash.patch` | runner | guard check | not caught (no verdict) |
| `lna_spacing.patch` + `drc_report_truncated.patch` | runner | kit DRC | not caught (report unparsed) |

### Faults applied by the test that needs them

| patch | test | expected failure |
| --- | --- | --- |
| the layout patches above | `tests/test_layout.py`, `test_switch.py`, `test_mixer.py` | the same verdicts as `make faults` |
| `lna_rfshort.patch`, `lna_narrowe.patch` (every HBT emitter strap at the minimum width) | `tests/test_pex.py` | RF short: the strict extraction refuses it, post-layout S21 collapses; narrow straps: the loss report misses its layout targets |
| `kpex_nearest_left_out.patch` (the kpex speed patch skips each site's nearest neighbour) | `tests/test_pex.py` | `kpex_rc.py --selfcheck` exit 1, cells differ |
| `bench_pd_low.patch` (power-down bench drives pd low) | `tests/test_powerdown.py` | powerdown_current row FAIL, exit 2 |
| `mixernf_src_x2.patch` (method (b) doubles the source noise) | `tests/test_pnoise.py` | pooled NF outside the known answer's tolerance |
| `pnoise_no_tail.patch` (folding sum without its 1/k^2 tail) | `tests/test_pnoise.py` | NF outside the known answer's tolerance |
| `guard_check_crash.patch` | `tests/test_faults.py` | not caught |

Other tests edit a netlist or a sizing in their own temporary folder (`tests/test_check.py`,
`test_benches.py`, `test_xschem*.py`, `test_powerdown.py`'s bypassed reference switch): those are
inputs of one test, not switches of the product.
