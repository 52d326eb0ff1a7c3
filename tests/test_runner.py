"""The runner: one ngspice process per corner for a whole batch; errors name candidate and corner."""
from __future__ import annotations

import re
from pathlib import Path

import numpy as np
import pytest

from arquel import benches as B
from arquel import measure as M
from arquel import runner
from arquel.check import code_bits
from arquel.corners import load_corners
from arquel.netlist import load_sizing

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "lna_nc"


@pytest.fixture(scope="module")
def corners():
    return load_corners(DESIGN / "corners.yaml")


def _cands(n: int) -> list[dict]:
    base = load_sizing(DESIGN / "sizing.yaml")
    # vary RF so each candidate is a genuinely different circuit
    return [dict(base, rf_l=f"{1.5 + 0.3 * k:.2f}u", **code_bits(4)) for k in range(n)]


def test_models_load_once_per_corner(tmp_path, corners):
    """N candidates x M corners -> exactly M ngspice processes, N distinct results each."""
    n, names = 4, ["typ", "fast"]
    before = runner.PROCESS_COUNT
    s21 = {}
    for c in names:
        ss, run = B.smallsig(DESIGN, corners.corner(c), _cands(n), tmp_path / c)
        assert not run.errors
        # the deck switches candidates in its control loop, it does not re-source the models
        deck = (tmp_path / c / "smallsig" / "smallsig.cir").read_text()
        assert deck.count(".lib cornerHBT.lib") == 1
        assert len(re.findall(r"^reset$", deck, re.M)) == n
        s21[c] = [float(M.db20(s.s[:, 1, 0]).mean()) for s in ss]
    assert runner.PROCESS_COUNT - before == len(names)
    for c in names:  # larger RF -> more gain: candidates really differ, in order
        assert np.all(np.diff(s21[c]) > 0.1), s21[c]


def test_failing_candidate_is_named_and_others_kept(tmp_path, corners):
    """A candidate that cannot be simulated is reported by index and corner; the rest survive."""
    cands = _cands(3)
    cands[1]["rb_l"] = "-1u"  # negative resistor length: ngspice cannot build this candidate
    ss, run = B.smallsig(DESIGN, corners.corner("typ"), cands, tmp_path)
    assert 1 in run.errors and "candidate 1" in run.errors[1] and "'typ'" in run.errors[1]
    assert isinstance(ss[1], dict) and "error" in ss[1]
    assert not isinstance(ss[0], dict) and not isinstance(ss[2], dict)
    assert M.db20(ss[2].s[:, 1, 0]).max() > 10


def test_missing_pdk_is_a_clear_error(tmp_path, corners, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nowhere"))
    with pytest.raises(runner.SimError, match="PDK not found"):
        B.smallsig(DESIGN, corners.corner("typ"), _cands(1), tmp_path)
