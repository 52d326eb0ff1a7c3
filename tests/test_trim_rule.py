"""The trim rule (issue 39): a code passes when S21 is within the specification's trim tolerance
of typical and NF, S11 and the supply current meet their rows; 0.01 dB past the tolerance fails,
0.01 inside passes; each other term just past its row fails alone; the chosen code is the passing
one with the least S21 error in any order of the codes."""
from __future__ import annotations

from pathlib import Path

import pytest

from arquel.spec import load_spec
from arquel.trim import code_passes, pick_code

SPEC = load_spec(Path(__file__).resolve().parent.parent / "designs" / "lna_nc" / "spec.yaml")
TOL = SPEC.limit("trim_gain_tol_dB")
GOOD = {"nf": SPEC.rows["nf"].limit - 0.01, "s11": SPEC.rows["s11"].limit - 0.01,
        "supply_current": SPEC.rows["supply_current"].limit - 0.01}


def test_gain_error_just_inside_and_just_past():
    assert code_passes(TOL - 0.01, GOOD, SPEC)
    assert not code_passes(TOL + 0.01, GOOD, SPEC)
    assert not code_passes(float("nan"), GOOD, SPEC)


@pytest.mark.parametrize("row", ("nf", "s11", "supply_current"))
def test_each_other_term_just_past_fails_alone(row):
    bad = dict(GOOD, **{row: SPEC.rows[row].limit + 0.01})
    assert not code_passes(0.0, bad, SPEC)
    assert not code_passes(0.0, dict(GOOD, **{row: float("nan")}), SPEC)


def test_pick_code_in_any_order():
    rows = [{"code": 0, "pass": False, "s21_err_db": 0.01}, {"code": 3, "pass": True, "s21_err_db": 0.4},
            {"code": 5, "pass": True, "s21_err_db": 0.2}, {"code": 7, "pass": True, "s21_err_db": 0.9}]
    for rs in (rows, rows[::-1], rows[1:] + rows[:1]):
        assert pick_code(rs)["code"] == 5
    tie = [{"code": 4, "pass": True, "s21_err_db": 0.2}, {"code": 2, "pass": True, "s21_err_db": 0.2}]
    assert pick_code(tie)["code"] == pick_code(tie[::-1])["code"] == 2
