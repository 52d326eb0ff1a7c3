"""arquel optimize: tiny-budget runs of both modes, Pareto rows non-dominated, same seed -> same
result, bad bounds -> a clear error. (The full run and its report are committed, not re-run here.)"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from arquel import optimize as O
from arquel.netlist import load_sizing
from arquel.spec import SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lna_nc"
TINY = ("--budget", "2", "--pop", "4")


def arquel(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "arquel.cli", *args], cwd=ROOT,
                          capture_output=True, text=True)


def _run(tmp: Path, mode: str, seed: int, tag: str) -> Path:
    out = tmp / f"out_{tag}"
    r = arquel("optimize", str(DESIGN), "--mode", mode, "--seed", str(seed), *TINY,
               "--out", str(out), "--build", str(tmp / f"build_{tag}"))
    assert r.returncode == 0, r.stdout + r.stderr
    assert "gen 2/2" in r.stderr and "ETA" in r.stderr  # one progress line per generation
    return out


def _assert_non_dominated(rows: list[dict]) -> None:
    assert rows
    for a in rows:
        for b in rows:
            if a is b:
                continue
            assert not O.dominates(a, b), f"{a['id']} dominates {b['id']} in pareto.csv"


@pytest.fixture(scope="module")
def free_runs(tmp_path_factory):
    tmp = tmp_path_factory.mktemp("opt_free")
    return tmp, _run(tmp, "free", 3, "a"), _run(tmp, "free", 3, "b")


def test_free_mode_tiny_run(free_runs):
    tmp, out, _ = free_runs
    rows = O.read_pareto(out / "pareto.csv")
    _assert_non_dominated(rows)
    for k in ("s21_db", "nf_db", "power_mw", "bw_ghz", "s11_db", "s22_db", "mismatch", "feasible"):
        assert k in rows[0]
    assert (out / "optimiser-report.md").exists() and (out / "optimiser-mismatch-nf.png").exists()
    recs = json.loads((tmp / "build_a" / "s3" / "nsga2.json").read_text())["records"]
    assert recs[0]["source"] == "baseline"  # the hand/corner-tuned sizing is candidate 0
    # every sizing key the netlist names reaches the deck (the committed RT and trim-switch widths
    # were once left out, and 4155 of 4800 candidates did not simulate): the baseline simulates
    # and most candidates do
    assert "error" not in recs[0], recs[0].get("error")
    assert sum("error" in r for r in recs) < len(recs) / 2, [r["error"] for r in recs if "error" in r][:3]
    assert any(r["source"] == "baseline" for r in
               json.loads((tmp / "build_a" / "s3" / "optuna.json").read_text())["records"][:1])


def test_same_seed_same_result(free_runs):
    _, a, b = free_runs
    assert (a / "pareto.csv").read_text() == (b / "pareto.csv").read_text()


def test_fixed_mode_tiny_run_holds_relations(tmp_path):
    out = _run(tmp_path, "fixed", 2, "f")
    rows = O.read_pareto(out / "pareto.csv")
    _assert_non_dominated(rows)
    recs = json.loads((tmp_path / "build_f" / "s2" / "fixed.json").read_text())["records"]
    for r in recs[1:]:
        s = r["sizing"]
        assert s["nx3"] == s["nx1"]
        a = (s["nx2a"] + s["nx2b"]) / s["nx1"]
        rf = O.rppd_ohm(O.parse_um(s["rf_l"]), O.parse_um(s["rf_w"]))
        # RF = (A-1)*RS within the 0.05 um length grid
        assert abs(rf - (a - 1) * 50) < O.RPPD_RSH * 0.05 / O.parse_um(s["rf_w"]) / 2 + 1e-6 \
            or O.parse_um(s["rf_l"]) == 0.5


def test_pareto_drops_dominated():
    def rec(i, s21, nf, p, feas=True, cv=0.0):
        return {"id": str(i), "sizing": {"k": i}, "s21_db": s21, "nf_db": nf, "power_mw": p,
                "feasible": feas, "cv": cv}
    recs = [rec(0, 18, 2.0, 7), rec(1, 17, 2.1, 7.5), rec(2, 19, 2.5, 8), rec(3, 25, 1, 1, False, 3),
            rec(4, 16, 1.8, 6)]
    ids = {r["id"] for r in O.pareto(recs)}
    assert ids == {"0", "2", "4"}


def _bad_design(tmp_path: Path, edit) -> Path:
    d = tmp_path / "lna_nc"
    shutil.copytree(DESIGN, d, ignore=shutil.ignore_patterns("*.png", "*.md", "pareto.csv"))
    spec = yaml.safe_load((d / "spec.yaml").read_text())
    edit(spec["design"]["bounds"])
    (d / "spec.yaml").write_text(yaml.safe_dump(spec, sort_keys=False))
    return d


@pytest.mark.parametrize("edit, where", [
    (lambda b: b.update(wp_um=[30, 5]), "design.bounds.wp_um"),           # low > high
    (lambda b: b.update(nx2=[4.2, 4.8]), "no integer"),                    # empty integer set
    (lambda b: b.update(rf_l_um=[1.01, 1.04]), "grid"),                    # empty on the 0.05 um grid
    (lambda b: b.update(A=[11, 12], nx1=[3, 4]), "exceeds 20"),            # fixed: Q2 cannot fit
    (lambda b: b.update(wp_um=[1, 30]), "outside the allowed"),            # layout limit
    (lambda b: b.pop("re_w_um"), "missing"),
])
def test_bad_bounds_clear_error(tmp_path, edit, where):
    d = _bad_design(tmp_path, edit)
    r = arquel("optimize", str(d), "--mode", "fixed" if "20" in where else "free", "--budget", "1",
               "--pop", "2", "--out", str(tmp_path / "o"), "--build", str(tmp_path / "b"))
    assert r.returncode != 0
    assert "error" in r.stderr and where in r.stderr, r.stderr
    assert "gen 1" not in r.stderr  # rejected before any simulation


def test_bad_bounds_spec_loader():
    with pytest.raises(SpecError, match="low 12"):
        from arquel import spec as S
        raw = yaml.safe_load((DESIGN / "spec.yaml").read_text())
        raw["design"]["bounds"]["A"] = [12, 4]
        S._parse_design(DESIGN / "spec.yaml", raw["design"])


def test_committed_bounds_hold_the_baseline():
    spec = load_spec(DESIGN / "spec.yaml")
    b = O.bounds_for(spec, "free")
    O.bounds_for(spec, "fixed")
    base = O.encode_free(load_sizing(DESIGN / "sizing.yaml"))
    for k, (lo, hi) in b.items():
        assert lo <= base[k] <= hi, k
    # the unit-device counts (q1_units, q2_units), the stabiliser and the template's former
    # constants are structure, not optimiser variables; the mirror dummies follow mp1/mp2
    committed = load_sizing(DESIGN / "sizing.yaml")
    dec = O.decode([base[k] for k in O.FREE_VARS], O.FREE_VARS, "free", b)
    assert dec == {k: v for k, v in committed.items() if k not in O.STRUCT_KEYS + O.DERIVED_KEYS}
    # completed with the design's structure it is the committed sizing again
    assert O.with_struct(DESIGN, dec) == committed


def test_binding_pairs_judged_at_their_best_trim_code(tmp_path):
    """--pairs: each candidate is also simulated at slow/85 C over all 8 trim codes; the record
    holds the chosen code (the trim invariant inside the constraints) and the pair's figures."""
    r = arquel("optimize", str(DESIGN), "--mode", "free", "--budget", "1", "--pop", "2",
               "--pairs", "slow@85", "--out", str(tmp_path / "o"), "--build", str(tmp_path / "b"))
    assert r.returncode == 0, r.stdout + r.stderr
    recs = json.loads((tmp_path / "b" / "s1" / "nsga2.json").read_text())["records"]
    base = [x for x in recs if x["id"] == "baseline"][0]
    p = base["pairs"]["slow@85C"]
    # slow/85 C loses gain: the best code is the top of the trim, and it restores S21 to 1 dB
    assert p["code"] >= 5 and p["trim_err_db"] <= 1.0, p
    assert len(base["g"]) == len(O.CONSTRAINTS) + len(O.PAIR_CONSTRAINTS)
    assert base["g"][len(O.CONSTRAINTS) + O.PAIR_CONSTRAINTS.index("trim_err")] == \
        pytest.approx(p["trim_err_db"] - 1.0)


def test_bad_pair_is_a_clear_error(tmp_path):
    r = arquel("optimize", str(DESIGN), "--mode", "free", "--budget", "1", "--pop", "2",
               "--pairs", "slow@hot", "--out", str(tmp_path / "o"), "--build", str(tmp_path / "b"))
    assert r.returncode == 1 and "slow@hot" in r.stderr, r.stderr
    r = arquel("optimize", str(DESIGN), "--mode", "free", "--budget", "1", "--pop", "2",
               "--pairs", "tepid@85", "--out", str(tmp_path / "o"), "--build", str(tmp_path / "b"))
    assert r.returncode != 0 and "tepid" in r.stderr and "corners.yaml" in r.stderr, r.stderr
