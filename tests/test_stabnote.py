"""arquel stability (arquel/stabnote.py) and the stability figures it reports (measure.stability).

The figures are checked against independent methods: mu by brute force over the load reflection
plane (the smallest |Gamma_L| that makes |Gamma_in| >= 1), K against scikit-rf's Rollett factor.
"""
from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np
import pytest

from arquel import measure as M
from arquel import stabnote as SN

ROOT = Path(__file__).resolve().parent.parent


def random_s(n: int, seed: int) -> np.ndarray:
    """Random two-ports with |S11|, |S22| < 1 (the origin of the Smith chart is stable)."""
    rng = np.random.default_rng(seed)
    s = np.empty((n, 2, 2), complex)
    for (i, j), amp in (((0, 0), 0.8), ((1, 1), 0.8), ((1, 0), 4.0), ((0, 1), 0.3)):
        s[:, i, j] = amp * rng.random(n) * np.exp(2j * np.pi * rng.random(n))
    return s


def mu_brute(s: np.ndarray) -> float:
    """Distance from the Smith chart's centre to the nearest load that makes |Gamma_in| >= 1."""
    r = np.linspace(0, 3, 3001)[:, None]
    g = r * np.exp(1j * np.linspace(0, 2 * np.pi, 1441))[None, :]
    gin = s[0, 0] + s[0, 1] * s[1, 0] * g / (1 - s[1, 1] * g)
    bad = np.abs(gin) >= 1
    return float(np.min(np.broadcast_to(r, g.shape)[bad])) if bad.any() else np.inf


def test_mu_is_the_load_plane_distance_to_instability():
    s = random_s(40, 1)
    mu = M.stability(s)["mu"]
    for k in range(len(s)):
        b = mu_brute(s[k])
        if b > 2.9:  # no unstable load within |Gamma_L| < 3: mu must say so too
            assert mu[k] > 2.5, (k, mu[k])
            continue
        assert abs(mu[k] - b) < 3e-3, (k, mu[k], b)


def test_k_and_delta_match_scikit_rf():
    import skrf
    s = random_s(50, 2)
    st = M.stability(s)
    net = skrf.Network(frequency=skrf.Frequency(1, 50, 50, "GHz"), s=s, z0=50)
    assert np.allclose(st["k"], net.stability, rtol=1e-9)
    assert np.allclose(st["delta"], np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]))
    # a swapped S12/S21 would leave K alone but a swapped S11/S22 changes mu
    sw = s[:, ::-1, ::-1]
    assert not np.allclose(M.stability(sw)["mu"], st["mu"])


def test_summary_takes_the_minimum_inside_the_band():
    f = np.logspace(7, 11, 41)
    s = np.zeros((41, 2, 2), complex)
    s[:, 1, 0] = 3.0
    s[:, 0, 1] = 0.1
    res = {"freq": f, "s": s, **M.stability(s)}
    res["mu"] = np.linspace(2, 0.5, 41)  # falling: the band's top end is the minimum
    out = SN.summary(res, (0.01, 50.0))
    top = np.flatnonzero(f <= 50e9)[-1]
    assert out["f_ghz"] == pytest.approx(f[top] / 1e9)
    assert out["mu_min"] == pytest.approx(res["mu"][top])
    assert out["s21_db"] == pytest.approx(20 * np.log10(3.0))


def test_note_block_replaced_between_markers(tmp_path):
    p = tmp_path / "stability.md"
    p.write_text("# note\n\nprose before\n\n" + SN.BEGIN + "\nold table\n" + SN.END + "\n\nprose after\n")
    SN.write_note(p, "new table")
    t = p.read_text()
    assert "old table" not in t and "new table" in t
    assert t.index("prose before") < t.index("new table") < t.index("prose after")
    SN.write_note(p, "newer")
    assert p.read_text().count(SN.BEGIN) == 1


def test_sizing_without_the_network_is_a_clear_error(tmp_path, capsys):
    sizing = tmp_path / "sizing.yaml"
    sizing.write_text((ROOT / "designs" / "lna_nc" / "sizing.yaml").read_text().replace("rs_w:", "rs_x:"))
    args = argparse.Namespace(design=ROOT / "designs" / "lna_nc", sizing=sizing, keys="rs_w,cs_w",
                              pex_before=None, pex_after=None, codes_pex=None, corners="typ", temps="27",
                              build=tmp_path / "b", no_write=True, jobs=1, scheduler=None)
    assert SN.run(args) == 1
    err = capsys.readouterr().err
    assert "rs_w" in err and str(sizing) in err, err


def test_missing_extracted_netlist_is_named(tmp_path, capsys):
    sizing = tmp_path / "sizing.yaml"
    base = (ROOT / "designs" / "lna_nc" / "sizing.yaml").read_text()
    if "rs_w:" not in base:
        base += "rs_w: 6u\ncs_w: 12.8u\n"
    sizing.write_text(base)
    args = argparse.Namespace(design=ROOT / "designs" / "lna_nc", sizing=sizing, keys="rs_w,cs_w",
                              pex_before=tmp_path / "nope.spice", pex_after=None, codes_pex=None, corners="typ",
                              temps="27", build=tmp_path / "b", no_write=True, jobs=1, scheduler=None)
    assert SN.run(args) == 1
    assert "nope.spice" in capsys.readouterr().err
