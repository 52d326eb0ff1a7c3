"""bypass_sw (issue 16): figures at typ against the frozen limits, the kit-rating check, the
planted faults (a mis-sized series device must fail IL; a floating gate in the layout must fail
LVS), and the layout's DRC/LVS sign-off."""
from __future__ import annotations

import dataclasses
import os
import subprocess
from pathlib import Path

import pytest

from arquel import measure as M
from arquel import switch as S
from arquel.corners import kit_models_dir, load_corners, missing_sections
from arquel.netlist import Device, load_sizing, render_netlist
from arquel.spec import load_spec

from conftest import in_copy, planted, require_tools

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "bypass_sw"
BUILD = ROOT / "build" / "bypass_sw" / "test"


@pytest.fixture(scope="module")
def spec():
    return load_spec(DESIGN)


@pytest.fixture(scope="module")
def typ():
    return load_corners(DESIGN).corner("typ")


@pytest.fixture(scope="module")
def cand():
    return dict(load_sizing(DESIGN / "sizing.yaml"))


def test_spec_rows_and_corners(spec):
    assert set(spec.rows) >= {"il", "p1db_in", "iip3", "nf_delta", "s21_delta", "stability", "ratings"}
    assert all(r.reason is None for r in spec.rows.values()), "no row is revised (spec-freeze.md)"
    assert missing_sections(load_corners(DESIGN), kit_models_dir()) == []


def test_committed_netlist_is_the_rendering():
    text = render_netlist(DESIGN, load_sizing(DESIGN / "sizing.yaml"))
    assert (DESIGN / "bypass_sw.spice").read_text() == text
    body = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith(("*", "."))]
    # kit devices only: every element is a subcircuit instance (no ideal R, C, L, source, switch)
    assert body and all(ln.startswith("X") for ln in body), body


@pytest.fixture(scope="module")
def figures_typ(spec, typ, cand):
    """Every bench once at typ (one ngspice process per bench) and the assembled figures."""
    require_tools(ngspice=True)
    lna_spec = load_spec(ROOT / "designs" / "lna_nc")
    w = BUILD / "typ"
    parts = [S.smallsig(DESIGN, typ, [cand], w, spec), S.lna_mode(DESIGN, typ, [cand], w, spec, lna_spec),
             S.twotone(DESIGN, typ, [cand], w, spec), S.compression(DESIGN, typ, [cand], w, spec),
             S.mode_change(DESIGN, typ, [cand], w, spec)]
    return S.assemble(parts, 0)


def test_typ_figures_meet_frozen_limits(figures_typ, spec):
    fig = figures_typ["fig"]
    for row in ("il", "s11_bypass", "s22_bypass", "p1db_in", "iip3", "supply_current", "lna_rows",
                "nf_delta", "s21_delta", "mode_time", "ratings"):
        ok, margin = spec.check(row, fig[row])
        assert ok, f"{row} = {fig[row]:.4g} {spec.rows[row].unit} fails {spec.rows[row].limit:g} (margin {margin:.3g})"
    # the numbers are physical, not a bench that measures nothing: a 10.8 ohm T loses ~0.9 dB
    assert 0.6 < fig["il"] < 1.3
    assert 20 < fig["iip3"] < 45
    assert figures_typ["extra"]["iso_db"] < -40          # the off T isolates (switch alone)
    assert 1e-4 < fig["mode_time"] < 0.2                  # gate RC ~4 ns, not zero
    assert figures_typ["violations"] == []


def test_lna_mode_stability_against_lna_alone(figures_typ, spec):
    """The LNA alone meets its stability row at typ (its input stabiliser, issue 22). The switch
    attached (en low) adds its off-state in-to-out capacitance to the loop the stabiliser damps, so
    it can only lower mu; the LNA-mode row then passes, or fails only where UNMET.md lists it
    (bypass_sw stability: 0.979 at fast@0C on the schematic), never silently."""
    from arquel.unmet import is_waiting, waiting
    ex, mu = figures_typ["extra"], figures_typ["fig"]["stability"]
    lna = load_spec(ROOT / "designs" / "lna_nc").rows["stability"]
    assert ex["mu_ref"] >= lna.limit, ex["mu_ref"]
    assert mu <= ex["mu_ref"] + 0.005, (mu, ex["mu_ref"])
    ok, _ = spec.check("stability", mu)
    assert ok or is_waiting(waiting("bypass_sw"), "stability", "schematic", "typ@27C"), mu


def test_rating_check_reports_every_pair_beyond_rating():
    devs = [Device("XM", "sg13_lv_nmos", {"d": "a", "g": "g", "s": "0", "b": "0"}),
            Device("XQ", "npn13G2", {"c": "c", "b": "b", "e": "0", "sub": "0"}),
            Device("XR", "rppd", {"a": "a", "b": "0", "sub": "0"})]
    pairs = M.rated_pairs(devs, lambda n: n)
    volts = {(p["a"], p["b"]): 0.0 for p in pairs}
    assert M.rating_violations(pairs, volts) == []
    volts[("g", "0")] = 1.7      # G-S and G-B of the lv NMOS: 1.65 V oxide rating
    volts[("c", "0")] = 1.6      # C-E and C-sub of the HBT: 1.5 V invariant
    bad = M.rating_violations(pairs, volts, "planted")
    assert len(bad) == 4 and all("planted" in b for b in bad)
    assert any("|Vg-s| = 1.700 V > 1.65 V" in b for b in bad)
    del volts[("g", "a")]
    with pytest.raises(KeyError, match="XM"):
        M.rating_violations(pairs, volts)


def test_rating_check_catches_planted_overvoltage(spec, typ, cand):
    """Drive the compression bench to +6 dBm: the gate follows the channel, G-B = 1.2 V + v_pk
    passes the thin oxide's 1.65 V, and the check must say so."""
    require_tools(ngspice=True)
    over = dataclasses.replace(S.SHORT, p1db_pins=(-20.0, 6.0))
    r = S.compression(DESIGN, typ, [cand], BUILD / "overvoltage", spec, over)[0]
    assert any("XS" in v and "sg13_lv_nmos" in v and "Vg-b" in v and "6 dBm" in v for v in r["violations"]), r["violations"]


def test_missized_switch_fails_il(spec, typ, cand):
    """Planted fault: the series devices at a quarter of their width: the IL row must fail."""
    require_tools(ngspice=True)
    bad = dict(cand, ws=f"{S._um(cand['ws']) / 4:g}u", ngs=max(1, int(cand["ngs"]) // 4))
    text = render_netlist(DESIGN, bad, symbolic=True)
    r = S.smallsig(DESIGN, typ, [bad], BUILD / "missized", spec, netlist_text=text)[0]
    ok, _ = spec.check("il", r["il"])
    assert not ok and r["il"] > 2.0, r["il"]


def _make(*targets, **var) -> subprocess.CompletedProcess:
    args = ["make", "--no-print-directory", *targets] + [f"{k}={v}" for k, v in var.items()]
    return subprocess.run(args, cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk")))


def test_layout_drc_lvs_clean(layout_tools):
    r = _make("switch-drc", "switch-lvs", SW_BUILD="build/bypass_sw/test_signoff")
    out = r.stdout + r.stderr
    assert r.returncode == 0, out[-3000:]
    assert "DRC total: 0" in out and "Congratulations! Netlists match." in out
    area = (ROOT / "build/bypass_sw/test_signoff/layout/area.txt").read_text()
    assert "PASS" in area, area


def test_floatgate_fault_fails_lvs(layout_tools):
    """faults/sw_floatgate.patch (XS1's gate left unrouted) in a scratch copy: the kit LVS log's
    own verdict is a mismatch (a crashed LVS, with no verdict, fails this test)."""
    from faults.run_faults import lvs_verdict
    tree = planted("test_switch_floatgate", "sw_floatgate.patch")
    r = in_copy(tree, ["make", "--no-print-directory", "switch-lvs"])
    rep = lvs_verdict(tree / "build" / "bypass_sw" / "lvs" / "run_lvs.log")
    assert rep.ok and rep.items["lvs"] == "mismatch", (rep.error, r.stdout[-2000:] + r.stderr[-2000:])


def test_table_lets_only_unmet_rows_wait(spec):
    """A failing row passes the table only where UNMET.md lets it wait (row, view): stability
    (LNA mode) waits for the LNA's fix; IL never does."""
    fig = {"il": 0.9, "s11_bypass": -18.0, "s22_bypass": -18.0, "p1db_in": 2.0, "iip3": 30.0,
           "supply_current": 1e-5, "lna_rows": 0, "nf_delta": 0.03, "s21_delta": 0.05, "stability": 0.9,
           "mode_time": 0.011, "ratings": 0}
    res = {"typ": {"fig": fig}, "slow@85C": {"fig": dict(fig, stability=0.89)}}
    waits = [("stability", "pex", None)]
    text, ok = S.table(spec, res, 0.005, waits, "pex")
    assert ok and "| stability |" in text and "0.89 (slow@85C) | FAIL (waiting: UNMET.md) |" in text
    assert S.table(spec, res, 0.005, waits, "schematic")[1] is False    # another view: not listed
    assert S.table(spec, res, 0.005, [], "pex")[1] is False
    text, ok = S.table(spec, {"typ": {"fig": dict(fig, il=1.6)}}, 0.005, waits, "pex")
    assert not ok and "1.6 (typ) | FAIL |" in text
