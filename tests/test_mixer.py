"""mixer_iq (issue 17): figures at typ against the frozen limits (LNA -> mixer, schematic), the
noise method on the kit mixer against the ideal known answer, the I/Q Monte Carlo, a planted
fault (faults/mx_loswap.patch: two LO phases swapped in the layout must fail LVS; the mis-sized
switch, faults/mx_missized.patch, is held by `make faults`, which runs the I/Q check on it and on
the clean copy), a bad sizing value named with its file, field and value, and DRC/LVS sign-off."""
from __future__ import annotations

import json
import math
from pathlib import Path

import pytest

from arquel import mixer as X
from arquel import mixer_ci as XC
from arquel.executor import default_jobs, make_executor
from arquel import pnoise as P
from arquel.corners import kit_models_dir, load_corners, missing_sections
from arquel.netlist import NetlistError, load_sizing, render_netlist, spice_value

from conftest import assert_signoff, block_basics, in_copy, planted, require_tools

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "mixer_iq"
BUILD = ROOT / "build" / "mixer_iq" / "test"
#: Monte Carlo samples in CI (the make target / arquel mixer check --mc runs >= 50)
MC_CI = XC.MC_N


@pytest.fixture(scope="module")
def blk():
    return block_basics(DESIGN)


@pytest.fixture(scope="module")
def spec(blk):
    return blk["spec"]


@pytest.fixture(scope="module")
def typ(blk):
    return blk["typ"]


@pytest.fixture(scope="module")
def cand(blk):
    return blk["cand"]


def test_spec_rows_and_corners(spec):
    assert set(spec.rows) == {"cg", "nf_dsb", "iip3", "p1db_in", "iq_gain", "iq_phase", "lo_leak", "if_bw",
                              "area", "area_combined", "lo_load", "lo_power", "ratings"}
    assert all(r.reason is None for r in spec.rows.values()), "no row is revised (spec-freeze.md)"
    assert spec.rows["lo_load"].kind == "report" and math.isnan(spec.rows["lo_load"].limit)
    assert missing_sections(load_corners(DESIGN), kit_models_dir()) == []


def test_committed_netlist_is_the_rendering(cand):
    text = render_netlist(DESIGN, cand)
    assert (DESIGN / "mixer_iq.spice").read_text() == text
    body = [ln for ln in text.splitlines() if ln.strip() and not ln.startswith(("*", "."))]
    # kit devices only: every element is a subcircuit instance of a kit model
    assert body and all(ln.startswith("X") for ln in body), body
    models = {ln.split()[-1] if "=" not in ln.split()[-1] else [t for t in ln.split() if "=" not in t][-1]
              for ln in body}
    assert models == {"sg13_lv_nmos", "cap_cmim", "rppd"}, models


def test_bad_sizing_value_is_named(tmp_path, cand):
    bad = tmp_path / "sizing.yaml"
    bad.write_text("".join(f"{k}: {v}\n" for k, v in cand.items()).replace(f"cif_w: {cand['cif_w']}", "cif_w: wide"))
    with pytest.raises(NetlistError) as e:
        load_sizing(bad)
    msg = str(e.value)
    assert str(bad) in msg and "cif_w" in msg and "wide" in msg, msg


@pytest.fixture(scope="module")
def ci():
    """Every ngspice bench of this module once, in the CI form (SHORT), in one pool of two
    processes, longest first (arquel/mixer_ci.py): at typ the LNA -> mixer small signal at f_LO
    1 GHz, noise at the NF band's low edge 0.5 GHz, two-tone and compression at 2 GHz; the I/Q
    Monte Carlo; the mixer alone's noise against the known answer; the mis-sized switch. A
    bench that fails errors its own test only."""
    require_tools(ngspice=True)
    # two ngspice processes at a time (shared machine), never more than the cores given
    with make_executor(min(2, default_jobs())) as ex:
        return XC.run_ci(ex, DESIGN, X.SHORT, BUILD, mc_n=MC_CI)


@pytest.fixture(scope="module")
def front_end(ci):
    return {"ss": ci.part("ss"), "nz": ci.part("noise"), "tt": ci.part("twotone"), "pc": ci.part("p1db")}


def test_typ_figures_meet_frozen_limits(front_end, spec):
    fe = front_end
    fig = {"cg": fe["ss"]["cg"], "if_bw": fe["ss"]["if_bw"], "lo_leak": fe["ss"]["lo_leak"],
           "nf_dsb": fe["nz"]["nf_dsb"], "iip3": fe["tt"]["iip3"], "p1db_in": fe["pc"]["p1db_in"]}
    for row, v in fig.items():
        ok, margin = spec.check(row, v)
        assert ok, f"{row} = {v:.4g} {spec.rows[row].unit} fails {spec.rows[row].limit:g} (margin {margin:.3g})"
    viol = fe["ss"]["violations"] + fe["nz"]["violations"] + fe["tt"]["violations"] + fe["pc"]["violations"]
    assert viol == [], viol
    # the numbers are physical: LNA open-circuit gain ~23.5 dB + a 25 % mixer's ~2-5 dB
    assert 20 < fig["cg"] < 32
    assert abs(fe["ss"]["cg"] - fe["ss"]["cg_q"]) < 0.05      # I and Q alike at nominal
    assert fe["nz"]["nf_ssb"] > fe["nz"]["nf_dsb"] + 2.0      # SSB ~3 dB above DSB
    assert fe["nz"]["shares"]["lna"] > 0.1                    # the LNA's own noise is counted
    assert 1.0 < fe["ss"]["lo_load"] < 200.0                  # fF per phase, gate-sized


def test_mixer_alone_noise_against_known_answer(ci, cand):
    """Method (a) on the kit mixer behind 50 ohm against the ideal iq25 answer (pnoise) with the
    measured switch Ron and the same IF capacitance. The derivation takes the coupling cap as a
    short, so the kit mixer is rendered with a 120 pF one here (the committed ~1 pF cap folds
    more: designs/mixer_iq/README.md); the switch-noise share, which the ideal circuit has not,
    is left out of the comparison."""
    big = XC.known_answer_sizing(cand)
    assert abs(spice_value(big["cc_w"]) * spice_value(big["cif_w"]) * 1.5e-3 / 120e-12 - 1) < 0.01, big
    r = ci.part("alone")
    c_if = 1.5e-15 * (spice_value(cand["cif_w"]) * 1e6) ** 2 + X.CL_IF
    ideal = P.iq25_rc_noise(1e9, X.F_IF, X.RS, X.RL_IF, c_if, ron=r["ron"], n_max=4000).nf
    nf_no_sw = r["nf_dsb"] + 10 * math.log10(1 - r["shares"]["switches"])
    assert abs(r["g_usb_db"] - (ideal.gain_db + 6.0206)) < KNOWN_ANSWER_TOL_DB, (r["g_usb_db"], ideal.gain_db + 6.0206)
    assert abs(nf_no_sw - ideal.nf_dsb_db) < KNOWN_ANSWER_TOL_DB, (nf_no_sw, ideal.nf_dsb_db)


#: kit mixer (120 pF coupling cap, switch noise left out) vs ideal iq25, mixer alone at 1 GHz
KNOWN_ANSWER_TOL_DB = 0.3


def test_mc_iq_rows(spec, ci):
    r = ci.part("mc")
    assert r["n"] == MC_CI and len(r["samples"]) == MC_CI
    assert r["gain_std"] > 0 and r["phase_std"] > 0, "the mismatch sections drew nothing"
    for row in ("iq_gain", "iq_phase"):
        ok, margin = spec.check(row, r[row])
        assert ok, f"{row} = {r[row]:.4g} (MC {MC_CI} x 3 sigma) fails {spec.rows[row].limit:g}"
    assert r["violations"] == []


def test_ci_form_matches_long_form(ci):
    """The CI form (SHORT: large-signal runs settle 30 ns and step at most 4 ps, no small-signal
    step under 2 ps behind the LNA nor under 4 ps for the mixer alone, noise runs step at
    T_LO/250) against the long form (FULL's lengths) on the same decks: CI's own figures of this
    module within arquel.mixer_ci.TOL of the long form's, committed in tests/cases/mixer_iq_ci_form.json
    by `make mixer-ci-form` (no simulation here). Fails, naming what changed, when the fixture
    was written for other inputs (sizing, netlist template, LNA netlist, benches, forms)."""
    fx = json.loads(XC.FIXTURE.read_text())
    changed = XC.stale(fx, DESIGN)
    assert not changed, (f"{XC.FIXTURE} was written for other inputs ({', '.join(changed)}): "
                         "re-run `make mixer-ci-form` and commit it")
    assert {k: list(v) for k, v in XC.TOL.items()} == fx["tol"], "tolerances differ from the fixture's: re-run make mixer-ci-form"
    figs = XC.figures(ci.all())
    bad = XC.compare(figs, fx["long"])
    assert not bad, "CI form out of tolerance against the long form:\n" + "\n".join(bad)


def test_ci_form_comparison_catches_a_moved_figure():
    """The comparison above without ngspice: a figure moved past its tolerance (IIP3 by 0.06 dB,
    one MC sample's phase by 0.2 deg) is named, one inside it (NF by 0.005 dB) is not; a changed
    input file makes the fixture stale."""
    fx = json.loads(XC.FIXTURE.read_text())
    assert XC.compare(fx["short"], fx["long"]) == []
    moved = json.loads(json.dumps(fx["long"]))
    moved["iip3"] += 0.06
    moved["mc_phase_samples"][3] += 0.2
    moved["nf_dsb"] += 0.005
    bad = XC.compare(moved, fx["long"])
    assert [b.split(":")[0] for b in bad] == ["iip3", "mc_phase_samples"], bad
    assert XC.stale(fx, DESIGN) == []
    other = json.loads(json.dumps(fx))
    other["key"]["files"]["designs/mixer_iq/sizing.yaml"] = "0" * 16
    other["key"]["short"]["tmax_min_large"] = 1e-12
    assert XC.stale(other, DESIGN) == ["designs/mixer_iq/sizing.yaml", "short"]


def test_layout_drc_lvs_clean(layout_tools, spec):
    assert_signoff("mixer-drc", "mixer-lvs", MX_BUILD="build/mixer_iq/test_signoff")
    area = (ROOT / "build/mixer_iq/test_signoff/layout/area.txt").read_text()
    assert "PASS" in area, area


def test_loswap_fault_fails_lvs(layout_tools):
    """faults/mx_loswap.patch (two LO phases swapped at the switch gates) in a scratch copy: the
    kit LVS log's own verdict is a mismatch (a crashed LVS, with no verdict, fails this test)."""
    from faults.run_faults import lvs_verdict
    tree = planted("test_mixer_loswap", "mx_loswap.patch")
    r = in_copy(tree, ["make", "--no-print-directory", "mixer-lvs", "MX_AREA_MM2=1"])
    rep = lvs_verdict(tree / "build" / "mixer_iq" / "lvs" / "run_lvs.log")
    assert rep.ok and rep.items["lvs"] == "mismatch", (rep.error, r.stdout[-2000:] + r.stderr[-2000:])
