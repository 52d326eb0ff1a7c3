"""Every spec row just past its limit (issue 39), table-driven from the spec files of every block:
a min row at limit - 0.01 fails and at limit + 0.01 passes, the mirror for max rows, both sides
of an equal row's tolerance; a NaN fails every kind. A new row gets its cases with no new code.
The LNA's rows also go through `arquel check`'s table with one corner failing among passing
ones, for each side of each row."""
from __future__ import annotations

from pathlib import Path

import pytest

from arquel.check import ORDER, table
from arquel.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPECS = {b: load_spec(ROOT / "designs" / b / "spec.yaml") for b in ("lna_nc", "bypass_sw", "mixer_iq")}
STEP = 0.01
CASES = [(b, n) for b, s in SPECS.items() for n, r in s.rows.items() if r.kind != "report"]


def _sides(r) -> tuple[float, float]:
    """(just inside, just past) the row's limit."""
    if r.kind == "min":
        return r.limit + STEP, r.limit - STEP
    if r.kind == "max":
        return r.limit - STEP, r.limit + STEP
    return r.limit + max(0.0, r.tol - STEP), r.limit + r.tol + STEP


@pytest.mark.parametrize("block,row", CASES, ids=[f"{b}:{n}" for b, n in CASES])
def test_row_just_inside_passes_and_just_past_fails(block, row):
    spec = SPECS[block]
    r = spec.rows[row]
    inside, past = _sides(r)
    assert spec.check(r, inside)[0], (row, inside)
    assert not spec.check(r, past)[0], (row, past)
    assert not spec.check(r, float("nan"))[0]
    if r.kind == "equal":  # the other side of the band
        assert not spec.check(r, r.limit - r.tol - STEP)[0]
        assert spec.check(r, r.limit - max(0.0, r.tol - STEP))[0]


LNA = SPECS["lna_nc"]
LNA_ROWS = [n for n in ORDER if n != "area" and LNA.rows[n].kind != "report"]


@pytest.mark.parametrize("row", LNA_ROWS)
@pytest.mark.parametrize("bad", ("typ", "slow", "fast"))
def test_one_corner_just_past_among_passing_ones_fails_the_table(row, bad):
    """arquel check's table over three corners: only *bad* is just past the row's limit, the
    others just inside: exactly that row at that corner fails, every other cell passes."""
    r = LNA.rows[row]
    inside, past = _sides(r)
    res = [{"corner": c, "fig": {n: _sides(LNA.rows[n])[0] for n in LNA_ROWS} | {row: past if c == bad else inside}}
           for c in ("typ", "slow", "fast")]
    rows, ok = table(LNA, res, area=LNA.rows["area"].limit - STEP)
    assert not ok
    failed = [(x["row"], x["corner"]) for x in rows if x["ok"] is False]
    assert failed == [(row, bad)], failed
    rows, ok = table(LNA, [dict(x, fig=dict(x["fig"], **{row: inside})) for x in res],
                     area=LNA.rows["area"].limit - STEP)
    assert ok and all(x["ok"] for x in rows)


def test_power_down_row_not_run_only_when_asked():
    """--no-powerdown: the power-down row prints "not run" and does not fail; without the option
    a missing power-down figure fails as not measured."""
    fig = {n: _sides(LNA.rows[n])[0] for n in LNA_ROWS} | {"powerdown_current": None}
    res = [{"corner": "typ", "fig": fig}]
    rows, ok = table(LNA, res, area=LNA.rows["area"].limit - STEP, no_powerdown=True)
    pd = [r for r in rows if r["row"] == "powerdown_current"][0]
    assert ok and pd["ok"] is None and "not run (--no-powerdown)" in pd["why"]
    rows, ok = table(LNA, res, area=LNA.rows["area"].limit - STEP)
    assert not ok and [r for r in rows if r["row"] == "powerdown_current"][0]["ok"] is False
