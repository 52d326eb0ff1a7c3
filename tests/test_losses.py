"""arquel/losses.py without simulation: the plan file, the wiring-resistor parametrisation, the
gaps and every layout target just inside and just past its limit (both kinds), and the operating
point tables. The report's simulations run in tests/test_pex.py on a real extraction."""
from __future__ import annotations

import copy
from pathlib import Path

import pytest
import yaml

from arquel.losses import LossError, gaps, load_plan, op_tables, parametrise, target_rows

ROOT = Path(__file__).resolve().parent.parent
LNA = ROOT / "designs" / "lna_nc"


def _plan() -> dict:
    return load_plan(LNA)


def _rep(dI_pct=0.0, ds21=0.0, dnf=0.0, s11=-20.0) -> dict:
    sch = {"view": "schematic", "supply_current": 6.0, "s21": 17.0, "s11": -18.0, "nf": 1.7}
    ext = {"view": "extracted", "supply_current": 6.0 * (1 + dI_pct / 100.0), "s21": 17.0 - ds21,
           "s11": s11, "nf": 1.7 + dnf}
    return {"rows": [sch, ext], "op": {"schematic": {"idd": 6e-3}, "extracted": {"idd": 6e-3}}}


def test_plan_of_the_lna_reads_and_names_every_family():
    p = _plan()
    assert p["corner"] == "typ" and p["code"] == 3
    assert {"vss", "vdd", "in", "x", "out", "bias"} <= set(p["families"])
    t = p["targets"]
    # the issue-20 targets, read from the plan (no limit in code)
    assert (t["supply_current_pct"], t["s21_db"], t["nf_db"], t["s11_max_db"]) == (3.0, 0.8, 0.15, -13.0)
    assert (t["pair"], t["pair_s21_min_db"], t["pair_s11_max_db"]) == ("slow@85C", 15.5, -11.0)


@pytest.mark.parametrize("key,inside,past", [
    ("supply_current_pct", {"dI_pct": -2.99}, {"dI_pct": -3.01}),
    ("supply_current_pct", {"dI_pct": +2.99}, {"dI_pct": +3.01}),
    ("s21_db", {"ds21": 0.79}, {"ds21": 0.81}),
    ("nf_db", {"dnf": 0.149}, {"dnf": 0.151}),
    ("s11_max_db", {"s11": -13.01}, {"s11": -12.99}),
])
def test_each_gap_target_passes_inside_and_fails_just_past(key, inside, past):
    plan = _plan()
    names = {"supply_current_pct": "supply current gap", "s21_db": "S21 gap", "nf_db": "NF gap",
             "s11_max_db": "S11 extracted"}

    def verdict(kw):
        return [r for r in target_rows(_rep(**kw), plan, None) if r["target"].startswith(names[key])][0]["ok"]
    assert verdict(inside) is True
    assert verdict(past) is False


@pytest.mark.parametrize("row,inside,past", [("s21", 15.51, 15.49), ("s11", -11.01, -10.99)])
def test_pair_targets_read_the_postlayout_rows(row, inside, past):
    plan = _plan()
    pair = plan["targets"]["pair"]

    def verdict(v):
        post = {"rows": [{"row": "s21", "corner": pair, "measured": 16.0},
                         {"row": "s11", "corner": pair, "measured": -12.0},
                         {"row": row, "corner": "typ@27C", "measured": 0.0}]}
        post["rows"] = [dict(r, measured=v) if r["row"] == row and r["corner"] == pair else r
                        for r in post["rows"]]
        rows = target_rows(_rep(), plan, post)
        return [r for r in rows if r["target"].startswith(row.upper() + " at")][0]["ok"]
    assert verdict(inside) is True
    assert verdict(past) is False


def test_missing_pair_in_postlayout_results_is_an_error_naming_it():
    with pytest.raises(LossError, match="slow@85C"):
        target_rows(_rep(), _plan(), {"rows": [{"row": "s21", "corner": "typ@27C", "measured": 16.0}]})


def test_gaps_signs():
    g = gaps(_rep(dI_pct=-5.0, ds21=1.2, dnf=0.3, s11=-12.0))
    assert g["supply_current_pct"] == pytest.approx(-5.0)
    assert g["s21_db"] == pytest.approx(1.2)   # a loss is positive
    assert g["nf_db"] == pytest.approx(0.3)
    assert g["s11_db"] == -12.0


def test_parametrise_scales_each_family_and_leaves_devices_alone():
    text = "\n".join([".subckt lna_nc in out vdd vss", "XQ1 x in vss__P0_Metal1 vss npn13G2 Nx=1",
                      "R1 vss__P0_Metal1 vss 0.75", "R2 in__n3_Metal3 in 4.2", "R3 x__a x 1e-2",
                      "C1 in vss 1e-15", ".ends lna_nc"])
    out, fams, cfams = parametrise(text, {"vss": ["vss"], "in": ["in"]})
    assert fams == ["in", "other", "vss"] and cfams == ["in"]
    assert "C1 in vss {max(1e-15*kc_in, 1e-21)}" in out
    assert "R1 vss__P0_Metal1 vss {max(0.75*kr_vss, 0.001)}" in out
    assert "R2 in__n3_Metal3 in {max(4.2*kr_in, 0.001)}" in out
    assert "R3 x__a x {max(1e-2*kr_other, 0.001)}" in out
    assert "XQ1 x in vss__P0_Metal1 vss npn13G2 Nx=1" in out


def test_bad_plan_names_file_and_field(tmp_path):
    d = tmp_path / "blk"
    d.mkdir()
    raw = yaml.safe_load((LNA / "postlayout.yaml").read_text())
    bad = copy.deepcopy(raw)
    del bad["targets"]["s21_db"]
    (d / "postlayout.yaml").write_text(yaml.safe_dump(bad))
    with pytest.raises(LossError, match=r"postlayout.yaml: targets.s21_db"):
        load_plan(d)
    (d / "postlayout.yaml").write_text("corner: [typ\n")
    with pytest.raises(LossError, match="malformed YAML"):
        load_plan(d)
    bad = copy.deepcopy(raw)
    bad["families"]["x2"] = ["vss"]
    (d / "postlayout.yaml").write_text(yaml.safe_dump(bad))
    with pytest.raises(LossError, match="'vss' in both"):
        load_plan(d)
    bad = copy.deepcopy(raw)
    bad["code"] = 9
    (d / "postlayout.yaml").write_text(yaml.safe_dump(bad))
    with pytest.raises(ValueError, match="outside 0..7"):
        load_plan(d)


def test_op_tables_reference_emitters_and_branches():
    plan = _plan()
    rep = {"op": {
        "schematic": {"idd": 6.0e-3, "i:XPB": 3.0e-4, "i:XP1": 8.0e-4, "i:XQ2A_0": 1.0e-3, "i:XQ2B_0": 1.0e-3},
        "extracted": {"idd": 5.7e-3, "vs:XPB__f0": 1.490, "vs:XP1__f0": 1.4895, "vs:XP1__f1": 1.4901,
                      "ve:XQ2A_0": 0.0012, "i:XPB__f0": 2.7e-4, "i:XP1__f0": 4.0e-4, "i:XP1__f1": 4.0e-4,
                      "i:XQ2A_0": 0.9e-3, "i:XQ2B_0": 0.9e-3}}}
    mir, emi, br = op_tables(rep, plan)
    assert mir[0] == ("XPB", 1, 0.0, 0.0)
    d, n, lo, hi = mir[1]
    assert (d, n) == ("XP1", 2) and lo == pytest.approx(-0.5) and hi == pytest.approx(0.1)
    assert emi == [("XQ2A_0", pytest.approx(1.2))]
    by = {b[0]: b for b in br}
    assert by["XPB"][3] == pytest.approx(-10.0)
    assert by["XQ2"][1] == pytest.approx(2.0) and by["XQ2"][2] == pytest.approx(1.8)
    assert by["supply"][3] == pytest.approx(-5.0)


def test_a_failing_target_waits_only_where_unmet_lists_it(tmp_path, monkeypatch):
    import arquel.unmet as U
    lst = tmp_path / "UNMET.md"
    lst.write_text("| block | row | target | measured | why |\n| --- | --- | --- | --- | --- |\n"
                   "| lna_nc | gap_s21 (pex) | S21 within 0.8 dB | 1.2 dB | wiring |\n")
    monkeypatch.setattr(U, "UNMET", lst)
    from arquel.losses import mark_waiting
    rows = {r["key"]: r for r in mark_waiting(target_rows(_rep(dI_pct=-5.0, ds21=1.2), _plan(), None), "lna_nc")}
    assert rows["gap_s21"]["ok"] is False and rows["gap_s21"]["waiting"] is True
    assert rows["gap_current"]["ok"] is False and rows["gap_current"]["waiting"] is False
    assert rows["gap_nf"]["ok"] is True and rows["gap_nf"]["waiting"] is False
