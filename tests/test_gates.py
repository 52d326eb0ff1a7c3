"""Gates that cannot decide fail (issue 38): every gate is fed its input removed or garbled (a
missing file, a truncated report, a NaN, an unparsed line, a missing section or corner) and must
fail, naming what it could not read. tests/README.md, "Gates that cannot decide fail", lists
each gate with its case here (or in the test file named there)."""
from __future__ import annotations

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import yaml

from arquel import check as C
from arquel import measure as M
from arquel import mixer as X
from arquel import switch as S
from arquel import trim as T
from arquel.corners import CornerError, load_corners
from arquel.spec import SpecError, load_spec

from conftest import require_tools

ROOT = Path(__file__).resolve().parent.parent
LNA = ROOT / "designs" / "lna_nc"
SW = ROOT / "designs" / "bypass_sw"
MIX = ROOT / "designs" / "mixer_iq"
SPEC = load_spec(LNA / "spec.yaml")


# ---------------------------------------------------------------- helpers
def synthetic_ss(s21_db: float = 17.0, nf_db: float = 2.0, mu: float = 1.2) -> M.SmallSignal:
    """A SmallSignal inside every small-signal row: flat S21, S11/S22 -20 dB, NF, 20 dB supply
    rejection, a flat mu over the stability band; ``vdd_pin`` at the supply."""
    f = np.logspace(8, np.log10(6e9), 40)
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 0, 0] = s[:, 1, 1] = 0.1
    s[:, 1, 0] = 10 ** (s21_db / 20)
    s[:, 0, 1] = 0.01
    fs = np.logspace(7, np.log10(5e10), 30)
    st = np.zeros((len(fs), 2, 2), complex)
    st[:, 0, 0] = st[:, 1, 1] = 0.1
    st[:, 1, 0] = 1.0
    st[:, 0, 1] = (1 - 0.01) / mu - 0.0  # |S12 S21| sets mu (|S22 - conj(S11) Delta| small)
    return M.SmallSignal(freq=f, s=s, nf_db=np.full(len(f), nf_db), nf_sp_db=np.full(len(f), nf_db),
                         gain_v=np.ones(len(f)), inoise=np.ones(len(f)), tvdd=np.full(len(f), 0.1, complex),
                         idd_ma=6.0, op={"idd": 6e-3, "vdd_pin": 1.5}, stab_freq=fs, stab_s=st)


def lna_result(corner: str = "typ", **fig) -> dict:
    """One corner of `arquel check` results with every figure passing, *fig* overriding."""
    base = {"supply": 1.5, "supply_current": 6.0, "s21": 17.0, "nf": 2.0, "s11": -17.0, "s22": -13.0,
            "iip3": -8.0, "p1db_in": -18.0, "supply_rejection": 20.0, "stability": 1.05,
            "powerdown_current": 1e-6, "ratings": 0.0}
    return {"corner": corner, "fig": base | fig}


def row(rows: list[dict], name: str, corner: str = "typ") -> dict:
    return next(r for r in rows if r["row"] == name and r["corner"] == corner)


# ---------------------------------------------------------------- each spec row's reader
@pytest.mark.parametrize("name", [n for n in C.ORDER if n != "area"])
@pytest.mark.parametrize("bad", [None, math.nan, math.inf])
def test_lna_row_missing_or_not_finite_fails(name, bad):
    """Every row of `arquel check`: a figure that is missing, NaN or infinite fails the run
    (never "not measured" and a pass), naming the bench and the file it comes from."""
    rows, ok = C.table(SPEC, [lna_result(**{name: bad})], 0.03, "")
    r = row(rows, name)
    assert ok is False and r["ok"] is False and r["measured"] is None
    assert "not measured" in r["why"] and C.ROW_SOURCE[name].split()[0] in r["why"]
    # the other rows are untouched
    assert all(x["ok"] for x in rows if x["row"] != name)


def test_lna_large_signal_rows_under_small_only_are_not_run_not_failed():
    """The user's --small-only: iip3 and p1db_in print "not run (--small-only)" and do not fail
    on that alone; a NaN there still fails (it was run and read wrong)."""
    rows, ok = C.table(SPEC, [lna_result(iip3=None, p1db_in=None)], 0.03, "", small_only=True)
    assert ok and row(rows, "iip3")["ok"] is None and row(rows, "iip3")["why"] == "not run (--small-only)"
    rows, ok = C.table(SPEC, [lna_result(iip3=math.nan, p1db_in=None)], 0.03, "", small_only=True)
    assert not ok and row(rows, "iip3")["ok"] is False
    # any other row missing under --small-only fails
    rows, ok = C.table(SPEC, [lna_result(s21=None)], 0.03, "", small_only=True)
    assert not ok


def test_lna_nan_at_one_corner_of_several_fails():
    """A NaN at a corner that is not the first is seen (no min() that skips it)."""
    res = [lna_result("typ"), lna_result("slow", nf=math.nan), lna_result("fast")]
    rows, ok = C.table(SPEC, res, 0.03, "")
    assert not ok and row(rows, "nf", "slow")["ok"] is False and row(rows, "nf", "fast")["ok"]


def test_area_row_missing_or_unparsed_report_fails(tmp_path):
    """The area row reads the layout's report: missing, unparsed or a zero area fails, naming
    the file and `make layout area`."""
    missing = tmp_path / "nope" / "area.txt"
    v, why = C.layout_area_mm2(LNA, missing)
    assert v is None and str(missing) in why and "make layout area" in why
    rows, ok = C.table(SPEC, [lna_result()], v, why)
    assert not ok and str(missing) in row(rows, "area", "layout")["why"]
    for text in ("area lna_nc.gds: cell lna_nc bbox", "", "... = nan mm2", "= 0.0 mm2"):
        p = tmp_path / "area.txt"
        p.write_text(text)
        v, why = C.layout_area_mm2(LNA, p)
        assert v is None and str(p) in why, text
    p.write_text("area x.gds: cell lna_nc bbox 179.10 x 220.18 um = 0.03943 mm2 (limit 0.0400 mm2) PASS\n")
    assert C.layout_area_mm2(LNA, p) == (0.03943, "")


def test_supply_row_reads_the_pin_and_fails_without_it():
    """The supply row is v(vdd) at the block's pin from the smallsig operating point (not the
    corner's setting); an op file without it is an error; a pin 10 mV off fails the equal row."""
    corner = load_corners(LNA / "corners.yaml").corner("typ")
    pd = {"idd_ma": 1e-6, "violations": [], "ratings": []}
    ss = synthetic_ss()
    ss.ratings = [{"bench": "smallsig", "violations": [], "worst": {"margin": 0.5, "v": 1.0, "limit": 1.5,
                                                                      "device": "XQ1", "model": "npn13G2", "pair": "b-e"},
                   "where": "DC"}]
    res = C.assemble(corner, 3, [ss, pd], SPEC, [], {})
    assert res["fig"]["supply"] == 1.5
    ss.op["vdd_pin"] = 1.49
    res = C.assemble(corner, 3, [ss, pd], SPEC, [], {})
    rows, ok = C.table(SPEC, [res | {"fig": lna_result(supply=res["fig"]["supply"])["fig"]}], 0.03, "")
    assert not ok and row(rows, "supply")["ok"] is False
    del ss.op["vdd_pin"]
    with pytest.raises(C.CheckError, match="v\\(vdd\\) at the block's pin"):
        C.assemble(corner, 3, [ss, pd], SPEC, [], {})


def test_stability_row_with_a_nan_mu_fails():
    """Stability: a NaN in mu over the band gives a NaN worst figure, and the row fails."""
    ss = synthetic_ss()
    ss.stab_s[5, 0, 1] = np.nan
    f = C.figures(ss, SPEC)
    rows, ok = C.table(SPEC, [lna_result(stability=f["stability"])], 0.03, "")
    assert not ok and row(rows, "stability")["ok"] is False


def test_stability_band_outside_the_sweep_is_an_error():
    """A stability sweep that holds no frequency of the row's band cannot decide: an error."""
    with pytest.raises(ValueError, match="no simulated frequency"):
        M.band(np.logspace(8, 9, 10), np.ones(10), 20.0, 50.0)


# ---------------------------------------------------------------- Monte Carlo yield
def test_mc_yield_counts_errored_and_missing_samples_as_failed():
    """The yield is over the samples asked for: an errored sample and a chunk that came back
    short both count as failed (and are listed); no sample at all is an error."""
    good = synthetic_ss()
    m = C.mc_summary([[good, good], [{"error": "sample 2: singular matrix"}]], 4, 1, SPEC)
    assert m["yield"] == 0.5 and len(m["errors"]) == 2 and "3 of 4" in m["errors"][1]
    assert m["yield"] < SPEC.limit("mc_yield_min")
    bad = synthetic_ss(nf_db=math.nan)
    assert C.mc_summary([[good, bad]], 2, 1, SPEC)["yield"] == 0.5
    with pytest.raises(C.CheckError, match="no sample"):
        C.mc_summary([[{"error": "x"}]], 1, 1, SPEC)


# ---------------------------------------------------------------- the trim rule
def test_trim_table_missing_garbled_or_without_the_corner_is_an_error(tmp_path):
    """No silent code 3: a missing table, an unparsed line or a corner/temperature not in it is
    an error naming the file (and the corner)."""
    with pytest.raises(C.CheckError, match="trim table not found"):
        C.trim_codes(tmp_path)
    p = tmp_path / "trim_table.csv"
    p.write_text("corner,temp_c,code\r\ntyp,27.0,three\r\n")
    with pytest.raises(C.CheckError, match=r"trim_table.csv:2: .*does not parse"):
        C.trim_codes(tmp_path)
    p.write_text("corner,temp_c,code\r\ntyp,27.0,9\r\n")
    with pytest.raises(C.CheckError, match="0..7"):
        C.trim_codes(tmp_path)
    p.write_text("corner,temp_c,code\r\n")
    with pytest.raises(C.CheckError, match="holds no code"):
        C.trim_codes(tmp_path)
    p.write_text("corner,temp_c,code\r\ntyp,27.0,3\r\n")
    codes = C.trim_codes(tmp_path)
    slow = load_corners(LNA / "corners.yaml").corner("slow")
    with pytest.raises(C.CheckError, match=r"trim_table.csv: no trim code for corner 'slow' at 85 C"):
        C.code_for(codes, slow, p)
    assert C.code_for(codes, load_corners(LNA / "corners.yaml").corner("typ"), p) == 3


def test_arquel_check_without_a_trim_table_exits_1(tmp_path):
    """The command: a missing --codes table (or one without the corner) exits 1 naming it."""
    r = subprocess.run([sys.executable, "-m", "arquel.cli", "check", str(LNA), "--corners", "typ", "--short",
                        "--codes", str(tmp_path / "none.csv"), "--build", str(tmp_path / "b")],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "none.csv" in r.stderr, r.stderr
    t = tmp_path / "t.csv"
    t.write_text("corner,temp_c,code\r\ntyp,27.0,3\r\n")
    r = subprocess.run([sys.executable, "-m", "arquel.cli", "check", str(LNA), "--corners", "slow", "--short",
                        "--codes", str(t), "--build", str(tmp_path / "b")], cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 1 and "t.csv" in r.stderr and "'slow'" in r.stderr, r.stderr


def test_trim_calibration_stops_on_a_code_that_did_not_simulate(monkeypatch, tmp_path):
    """A code whose simulation errored is not dropped: the calibration stops naming it."""
    ss = synthetic_ss()

    def fake(executor, jobs, what):
        return [([ss], None)] + [[ss, ss, {"error": "ngspice: timestep too small"}] + [ss] * 5 for _ in jobs[1:]]
    monkeypatch.setattr(T, "run_on", fake)
    with pytest.raises(T.SimError, match="code 2 at corner 'typ' 27 C did not simulate.*timestep"):
        T.calibrate(LNA, ["typ"], [27.0], build=tmp_path)


# ---------------------------------------------------------------- device ratings, HBT 1.5 V rule
def test_kit_ratings_file_garbled_fails(tmp_path):
    """The one ratings file: a missing file, a missing section, a NaN figure or a rating without
    its document section each fail naming the file and the field."""
    raw = yaml.safe_load(M.RATINGS_FILE.read_text())
    assert M.load_kit_ratings()["ratings"] == M.KIT_RATINGS
    with pytest.raises(M.RatingsError, match="cannot read"):
        M.load_kit_ratings(tmp_path / "none.yaml")
    cases = [(lambda d: d.pop("hbt"), "hbt: missing"),
             (lambda d: d["hbt"]["npn13G2"].update(pair_v=float("nan")), "pair_v"),
             (lambda d: d["mos"]["sg13_lv_nmos"].pop("bvdss_v"), "sg13_lv_nmos.bvdss_v"),
             (lambda d: d["mos"]["sg13_hv_pmos"].update(section=""), "section"),
             (lambda d: d.pop("document"), "document"),
             (lambda d: d["hbt"]["npn13G2"].update(vbe_box_v=[0.96, 0.65]), "vbe_box_v")]
    for edit, where in cases:
        d = yaml.safe_load(yaml.safe_dump(raw))
        edit(d)
        p = tmp_path / "r.yaml"
        p.write_text(yaml.safe_dump(d))
        with pytest.raises(M.RatingsError, match=where):
            M.load_kit_ratings(p)


def test_hbt_rule_and_ratings_fail_on_a_missing_probe():
    """The HBT DC rule reads every pair of every device: a missing operating-point value is an
    error, never a pass; the ratings row with nothing to judge is an error too (pair_volts'
    missing probe: tests/test_ratings.py)."""
    q = [{"tag": "q1", "name": "XQ1", "nx": "1"}]
    op = {f"{k}_q1": 0.5 for k in ("ic", "vbe", "vbc", "vce", "vcs", "vbs")}  # ves_q1 left out
    with pytest.raises(KeyError, match="ves_q1"):
        M.op_violations(op, q)
    with pytest.raises(C.CheckError, match="no bench entry"):
        C.ratings_summary([], SPEC)
    with pytest.raises(ValueError):
        M.least_margin([], {})


# ---------------------------------------------------------------- the switch's and the mixer's rows
SW_FIG = {"il": 0.9, "s11_bypass": -18.0, "s22_bypass": -18.0, "p1db_in": 2.0, "iip3": 30.0,
          "supply_current": 1e-5, "lna_rows": 0, "nf_delta": 0.03, "s21_delta": 0.05, "stability": 1.05,
          "mode_time": 0.011, "ratings": 0}


@pytest.mark.parametrize("name", S.ROW_ORDER)
def test_switch_row_missing_or_nan_at_any_pair_fails(name):
    """A switch row missing ("not run") or NaN at a pair that is not the first fails the table;
    under --small-only the transient rows alone may be missing."""
    spec = load_spec(SW)
    listed = {"area_combined"}
    ok_res = {"typ": {"fig": dict(SW_FIG)}, "slow@85C": {"fig": dict(SW_FIG)}}
    assert S.table(spec, ok_res, 0.005, [], "schematic", listed=listed)[1]
    for bad in (None, math.nan):
        res = {"typ": {"fig": dict(SW_FIG)}, "slow@85C": {"fig": dict(SW_FIG, **{name: bad})}}
        text, ok = S.table(spec, res, 0.005, [], "schematic", listed=listed)
        assert not ok and "not measured at slow@85C" in text, text
    res = {"typ": {"fig": {k: v for k, v in SW_FIG.items() if k not in S.LARGE_ROWS}}}
    text, ok = S.table(spec, res, 0.005, [], "schematic", small_only=True, listed=listed)
    assert ok and text.count("not run (--small-only)") == len(S.LARGE_ROWS)


def test_switch_area_and_area_combined_fail_unless_waiting():
    """The switch's area row missing fails naming the file; area_combined (not laid out whole)
    waits only while UNMET.md lists it."""
    spec = load_spec(SW)
    res = {"typ": {"fig": dict(SW_FIG)}}
    text, ok = S.table(spec, res, None, [], "schematic", area_why="build/x/area.txt not found", listed={"area_combined"})
    assert not ok and "build/x/area.txt not found | FAIL" in text
    text, ok = S.table(spec, res, 0.005, [], "schematic", listed=set())
    assert not ok and "| area_combined |" in text and "not laid out whole | FAIL |" in text
    text, ok = S.table(spec, res, 0.005, [], "schematic", listed={"area_combined"})
    assert ok and "waiting (UNMET.md)" in text


def test_switch_mode_time_empty_window_cannot_decide():
    """An empty settle window is an error, not "settled at 0"; a gain still moving at the end of
    the watched window sets a settle time past it (the row can fail)."""
    f0, amp = 1e9, 0.1
    t = np.arange(0, 300e-9, 20e-12)
    v = amp / 2 * np.sin(2 * np.pi * f0 * t)
    with pytest.raises(S.SwitchError, match="cannot decide"):
        S.settling(t, v, f0, amp, [100e-9], [101e-9], 0.5)
    # gain ramps for the whole window: the settle time reaches the window's end region
    ramp = (0.2 + 0.8 * t / t[-1]) * v
    st = S.settling(t, ramp, f0, amp, [10e-9], [t[-1]], 0.5)
    assert st[0]["settle_s"] > 200e-9
    # the bench watches each edge at least as long as the row's limit
    assert load_spec(SW).rows["mode_time"].limit * 1e-6 < 2 * (1e-6 + 20 / f0)


MX_FIG = {"cg": 25.0, "nf_dsb": 3.5, "iip3": -10.0, "p1db_in": -20.0, "lo_leak": -120.0, "if_bw": 40.0,
          "lo_load": 30.0, "lo_power": 0.5, "ratings": 0.0}


@pytest.mark.parametrize("name", [k for k in MX_FIG])
def test_mixer_row_missing_or_nan_fails(name):
    """A mixer row (report rows included) missing or NaN at any corner fails the table unless
    UNMET.md lists it; the MC rows without a Monte Carlo fail too."""
    spec = load_spec(MIX)
    extra = {"iq_gain_nominal": 0.0, "iq_phase_nominal": 0.0, "nf_ssb": 6.5}
    mc = {"iq_gain": 0.05, "iq_phase": 0.3, "n": 50, "f_lo": 1e9}
    good = {"typ": {"fig": dict(MX_FIG), "extra": extra}, "slow": {"fig": dict(MX_FIG), "extra": extra}}
    assert X.table(spec, good, mc, 0.007, listed={"area_combined"})[1]
    for bad in (None, math.nan):
        res = {"typ": {"fig": dict(MX_FIG), "extra": extra}, "slow": {"fig": dict(MX_FIG, **{name: bad}), "extra": extra}}
        text, ok = X.table(spec, res, mc, 0.007, listed={"area_combined"})
        assert not ok and "not measured at slow" in text, text
    assert not X.table(spec, good, None, 0.007, listed={"area_combined"})[1]
    assert not X.table(spec, good, mc, None, "x/area.txt not found", listed={"area_combined"})[1]
    assert not X.table(spec, good, mc, 0.007, listed=set())[1]  # area_combined not listed


# ---------------------------------------------------------------- the layout targets
def test_layout_targets_nan_or_missing_pair_fail(monkeypatch):
    """postlayout.yaml's targets: a NaN gap fails its target; a pair row missing from the
    post-layout results is an error; a NaN there fails the pair's target."""
    from arquel import losses as L
    plan = L.load_plan(LNA)
    base = {"supply_current_pct": 1.0, "s21_db": 0.3, "nf_db": 0.05, "s11_db": -15.0}
    monkeypatch.setattr(L, "gaps", lambda rep: base)
    assert all(r["ok"] for r in L.target_rows({}, plan, None))
    for k in base:
        monkeypatch.setattr(L, "gaps", lambda rep, k=k: dict(base, **{k: math.nan}))
        assert any(not r["ok"] for r in L.target_rows({}, plan, None)), k
    monkeypatch.setattr(L, "gaps", lambda rep: base)
    with pytest.raises(L.LossError, match="no s21 at"):
        L.target_rows({}, plan, {"rows": []})
    pair = plan["targets"]["pair"]
    rows = L.target_rows({}, plan, {"rows": [{"row": "s21", "corner": pair, "measured": math.nan},
                                             {"row": "s11", "corner": pair, "measured": -12.0}]})
    assert not next(r for r in rows if r["key"] == "pair_s21")["ok"]


# ---------------------------------------------------------------- the spec files themselves
def test_checks_section_missing_or_garbled_fails(tmp_path):
    """A spec without its checks section, or with a field missing or garbled, fails to load
    naming the field; a corners file without a named set asked for fails naming it."""
    raw = yaml.safe_load((LNA / "spec.yaml").read_text())
    cases = [(lambda d: d.pop("checks"), "checks: missing section"),
             (lambda d: d["checks"].pop("mc_yield_min"), "checks.mc_yield_min: missing"),
             (lambda d: d["checks"].update(trim_nominal_code=8), "checks.trim_nominal_code"),
             (lambda d: d["checks"].update(guard_gap_um=".nan"), "checks.guard_gap_um"),
             (lambda d: d["checks"]["select_margin"].update(bogus=1.0), "checks.select_margin.bogus"),
             (lambda d: d["checks"].update(centroid_pairs=["Q1*:Q2*:1"]), "checks.centroid_pairs"),
             (lambda d: d["checks"].update(mc_yield_min=1.5), "checks.mc_yield_min")]
    for edit, where in cases:
        d = yaml.safe_load(yaml.safe_dump(raw))
        edit(d)
        p = tmp_path / "spec.yaml"
        p.write_text(yaml.safe_dump(d))
        with pytest.raises(SpecError, match=where.replace("*", r"\*")):
            load_spec(p)
    cs = load_corners(LNA / "corners.yaml")
    with pytest.raises(CornerError, match="sets.nope"):
        cs.named_set("nope")
    c = yaml.safe_load((LNA / "corners.yaml").read_text())
    c["sets"]["ci"] = ["typ", "slowest"]
    (tmp_path / "corners.yaml").write_text(yaml.safe_dump(c))
    with pytest.raises(CornerError, match="slowest"):
        load_corners(tmp_path / "corners.yaml")


def test_a_key_the_makefiles_read_that_is_not_there_prints_nothing_and_fails():
    """arquel.limits (the Makefiles' reader): a missing key exits 1 with nothing on stdout, so
    the recipe passes an empty limit, which every consumer refuses (the layout checks below)."""
    r = subprocess.run([sys.executable, "-m", "arquel.limits", str(LNA), "checks.nope"], capture_output=True, text=True)
    assert r.returncode == 1 and r.stdout == "" and "checks.nope" in r.stderr
    r = subprocess.run([sys.executable, "-m", "arquel.limits", str(LNA), "rows.area.limit"], capture_output=True, text=True)
    assert r.returncode == 0 and float(r.stdout) == SPEC.rows["area"].limit


# ---------------------------------------------------------------- the DRC count
REPORT = """<?xml version='1.0' encoding='utf-8'?>
<report-database>
 <categories>
  <category><name>M1.a</name></category>
 </categories>
 <cells><cell><name>lna_nc</name></cell></cells>
 <items>
{items}
 </items>
</report-database>
"""
ITEM = "  <item><category>'M1.a'</category><cell>lna_nc</cell><values><value>box: (0,0;1,1)</value></values></item>"


def _count(*paths: Path) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, str(ROOT / "layout" / "lyrdb_count.py"), *map(str, paths)],
                          capture_output=True, text=True)


def test_drc_count_fails_on_a_report_it_cannot_read(tmp_path):
    """layout/lyrdb_count.py: a clean whole report is 0 (exit 0), one marker exit 1; a report
    cut short, without <items> or <categories>, not XML, missing, or no report at all exit 2."""
    p = tmp_path / "x_full.lyrdb"
    p.write_text(REPORT.format(items=""))
    assert _count(p).returncode == 0
    p.write_text(REPORT.format(items=ITEM))
    r = _count(p)
    assert r.returncode == 1 and "DRC total: 1" in r.stdout
    whole = REPORT.format(items=ITEM)
    for name, text in (("cut", whole[: len(whole) // 2]), ("noitems", whole.replace(" <items>\n" + ITEM + "\n </items>\n", "")),
                       ("nocats", whole.replace(whole[whole.index(" <categories>"):whole.index(" <cells>")], "")),
                       ("notxml", "DRC finished\n"), ("norule", REPORT.format(items=ITEM.replace("'M1.a'", "")))):
        q = tmp_path / f"{name}_full.lyrdb"
        q.write_text(text)
        r = _count(q)
        assert r.returncode == 2 and "FAIL" in r.stdout and str(q) in r.stdout, (name, r.stdout)
    assert _count(tmp_path / "missing_full.lyrdb").returncode == 2
    assert _count().returncode == 2
    assert _count(Path(str(tmp_path / "*_none.lyrdb"))).returncode == 2  # an unmatched glob


# ---------------------------------------------------------------- layout checks (KLayout)
def _klayout(script: str, **rd) -> subprocess.CompletedProcess:
    require_tools(klayout=True)
    args = [str(ROOT / "mk" / "klayout.sh"), "-zz", "-r", str(ROOT / "layout" / script)]
    for k, v in rd.items():
        args += ["-rd", f"{k}={v}"]
    env = dict(os.environ, KLAYOUT_PATH=str(Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"))
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True, env=env)


def test_area_check_without_its_limit_fails(lna_area):
    """layout/area.py: no limit (or an empty one, what a failed spec read passes) exits 1 and
    writes no report; with the spec's limit it passes."""
    gds = lna_area.parent / "lna_nc.gds"
    out = lna_area.parent / "area_nolimit.txt"
    for rd in ({}, {"limit": ""}, {"limit": "abc"}):
        r = _klayout("area.py", gds=gds, out=out, check="1", **rd)
        assert r.returncode == 1 and "FAIL" in r.stdout and not out.exists(), (rd, r.stdout + r.stderr)
    r = _klayout("area.py", gds=gds, limit=str(SPEC.rows["area"].limit), check="1")
    assert r.returncode == 0, r.stdout + r.stderr


def test_guard_check_without_its_gap_fails(lna_area):
    """layout/guard_check.py: no max_gap (the spec's checks.guard_gap_um) exits 1."""
    gds = lna_area.parent / "lna_nc.gds"
    for rd in ({}, {"max_gap": ""}):
        r = _klayout("guard_check.py", gds=gds, topcell="lna_nc", net="vss", **rd)
        assert r.returncode == 1 and "max_gap" in r.stdout, r.stdout + r.stderr
    r = _klayout("guard_check.py", gds=gds, topcell="lna_nc", net="vss", max_gap=str(SPEC.limit("guard_gap_um")))
    assert r.returncode == 0, r.stdout + r.stderr


def test_centroid_check_without_limits_or_with_an_unreadable_weight_fails(lna_area, tmp_path):
    """layout/centroid_check.py: a missing limit, grid or group list fails; an instance of a
    checked group whose weight cannot be read (no Nx or w) fails instead of counting 1."""
    gds = lna_area.parent / "lna_nc.gds"
    ok = dict(groups=",".join(SPEC.limit("centroid_pairs")), limit=str(SPEC.limit("centroid_um")),
              grid=str(SPEC.limit("centroid_grid_um")))
    assert _klayout("centroid_check.py", gds=gds, topcell="lna_nc", **ok).returncode == 0
    for k in ok:
        r = _klayout("centroid_check.py", gds=gds, topcell="lna_nc", **{a: b for a, b in ok.items() if a != k})
        assert r.returncode == 1 and "FAIL" in r.stdout, (k, r.stdout + r.stderr)
    # a GDS whose Q1_0/Q2_0 are static cells (named, no PCell parameter): the weight is unreadable
    mk = tmp_path / "mk.py"
    bad = tmp_path / "bad.gds"
    mk.write_text(
        "import pya\nly = pya.Layout()\ntop = ly.create_cell('lna_nc')\nunit = ly.create_cell('u')\n"
        "unit.shapes(ly.layer(1, 0)).insert(pya.Box(0, 0, 1000, 1000))\n"
        "for k, name in enumerate(('Q1_0', 'Q2_0')):\n"
        "    i = top.insert(pya.CellInstArray(unit.cell_index(), pya.Trans(k * 2000, 0)))\n"
        "    i.set_property(1, name)\n"
        f"ly.write({str(bad)!r})\n")
    require_tools(klayout=True)
    assert subprocess.run(["klayout", "-zz", "-r", str(mk)], capture_output=True).returncode == 0
    r = _klayout("centroid_check.py", gds=bad, topcell="lna_nc", groups="Q1*:Q2*", limit="0.5", grid="0.005")
    assert r.returncode == 1 and "weight of Q1_0" in r.stdout, r.stdout + r.stderr
