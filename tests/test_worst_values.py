"""Worst, least and greatest values (issue 39): each function that judges or reports one, fed
unequal inputs in both orders, must return the same extreme, so a min and a max that change
places (or a first-crossing that depends on the order) fails here."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest

from arquel import measure as M
from arquel.check import figures, mc_passes, mc_summary
from arquel.datasheet import _worst
from arquel.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = load_spec(ROOT / "designs" / "lna_nc" / "spec.yaml")


def _ss(order: slice) -> M.SmallSignal:
    """A two-port over 0.1-6 GHz with one dip/peak per figure inside its band (S21 dips to 15.2
    dB at 3 GHz, NF peaks at 2.9 dB at 1 GHz, S11 at -11 dB at 2 GHz, S22 at -12 dB at 0.5 GHz,
    the supply transfer at -16 dB at 3.5 GHz, mu dips to 1.02 at 20 GHz), points in *order*."""
    f = np.array([0.1, 0.2, 0.5, 1.0, 2.0, 3.0, 3.5, 4.0, 6.0]) * 1e9
    def at(vals):
        return np.array(vals, float)
    s21 = at([16, 17, 17, 17, 17, 15.2, 16.5, 16.8, 10])
    nf = at([5, 2.0, 2.1, 2.9, 2.2, 2.3, 2.4, 2.5, 6])
    s11 = at([-5, -15, -14, -13, -11, -14, -15, -16, -3])
    s22 = at([-4, -14, -12, -13, -15, -16, -17, -18, -2])
    psr = at([-30, -25, -24, -23, -22, -20, -16, -18, -5])
    s = np.zeros((len(f), 2, 2), complex)
    s[:, 1, 0], s[:, 0, 0], s[:, 1, 1] = 10 ** (s21 / 20), 10 ** (s11 / 20), 10 ** (s22 / 20)
    s[:, 0, 1] = 0.01
    sf = np.array([0.01, 1, 10, 20, 50]) * 1e9
    st = np.zeros((len(sf), 2, 2), complex)
    st[:, 1, 0], st[:, 0, 1] = 3.0, 0.01
    st[:, 0, 0], st[:, 1, 1] = 0.1, 0.1
    st[3, 0, 1] = 0.3  # mu dips at 20 GHz
    o = np.arange(len(f))[order]
    so = np.arange(len(sf))[order]
    return M.SmallSignal(freq=f[o], s=s[o], nf_db=nf[o], nf_sp_db=nf[o], gain_v=np.ones(len(f)),
                         inoise=np.ones(len(f)), tvdd=(10 ** (psr / 20))[o], idd_ma=6.0, op={},
                         stab_freq=sf[so], stab_s=st[so])


def test_band_figures_are_the_worst_in_band_in_both_orders():
    fw, bw = figures(_ss(slice(None)), SPEC), figures(_ss(slice(None, None, -1)), SPEC)
    assert fw == pytest.approx(bw)
    assert fw["s21"] == pytest.approx(15.2) and fw["nf"] == pytest.approx(2.9)
    assert fw["s11"] == pytest.approx(-11) and fw["s22"] == pytest.approx(-12)
    assert fw["supply_rejection"] == pytest.approx(16)
    mu = M.stability(_ss(slice(None)).stab_s)["mu"]
    assert fw["stability"] == pytest.approx(mu.min()) and mu.min() < mu.max()


def test_mc_summary_min_max_in_both_orders():
    a, b = _ss(slice(None)), _ss(slice(None))
    b.s = b.s.copy()
    b.s[:, 1, 0] *= 10 ** (-1.0 / 20)  # 1 dB less gain: S21 14.2 dB, fails
    for chunks in ([[a, b]], [[b, a]], [[b], [a]]):
        m = mc_summary(chunks, 2, 1, SPEC)
        assert m["s21"]["min"] == pytest.approx(14.2) and m["s21"]["max"] == pytest.approx(15.2)
        assert m["yield"] == pytest.approx(0.5)


def test_p1db_first_crossing_whatever_the_order():
    pins = [-36, -28, -24, -22, -20, -18, -16]
    gain = [17.0, 17.0, 16.9, 16.6, 16.2, 15.5, 14.0]  # 1 dB drop between -20 and -18 dBm
    pouts = [p + g for p, g in zip(pins, gain)]
    want = M.p1db(pins, pouts)["p1db_dbm"]
    assert -20 < want < -18
    assert M.p1db(pins[::-1], pouts[::-1])["p1db_dbm"] == pytest.approx(want)
    k = [3, 0, 6, 1, 5, 2, 4]
    assert M.p1db([pins[i] for i in k], [pouts[i] for i in k])["p1db_dbm"] == pytest.approx(want)


def test_datasheet_worst_is_the_least_margin_in_both_orders():
    rows = [{"row": "s21", "corner": c, "measured": v, "margin": v - 15.0, "ok": v >= 15}
            for c, v in (("typ", 17.3), ("slow", 15.4), ("fast", 17.7))]
    for rs in (rows, rows[::-1]):
        assert _worst(SPEC, rs, "s21")["corner"] == "slow"
    nf = [{"row": "nf", "corner": c, "measured": v, "margin": 3.5 - v, "ok": True}
          for c, v in (("typ", 1.7), ("slow", 2.3), ("fast", 1.4))]
    for rs in (nf, nf[::-1]):
        assert _worst(SPEC, rs, "nf")["corner"] == "slow"


def test_mc_one_sample_of_200_failing_fails_the_yield():
    """199 samples just inside every row and one just past S21: yield 0.995 fails the target; all
    200 inside pass; the failing sample first or last gives the same verdict."""
    good = _ss(slice(None))
    bad = _ss(slice(None))
    bad.s = bad.s.copy()
    bad.s[:, 1, 0] *= 10 ** ((SPEC.rows["s21"].limit - 0.01 - 15.2) / 20)  # its dip 0.01 dB under the limit
    for samples in ([good] * 199 + [bad], [bad] + [good] * 199):
        m = mc_summary([samples], 200, 1, SPEC)
        assert m["yield"] == pytest.approx(0.995) and not mc_passes(m, SPEC)
    assert mc_passes(mc_summary([[good] * 200], 200, 1, SPEC), SPEC)
    short = mc_summary([[good] * 199], 200, 1, SPEC)  # a sample that never came back
    assert not mc_passes(short, SPEC)
