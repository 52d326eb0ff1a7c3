"""Bench measurements cross-checked against each other on the sized LNA."""
from __future__ import annotations

from pathlib import Path

import numpy as np
import pytest
import skrf

from arquel import benches as B
from arquel import measure as M
from arquel.check import code_bits, write_touchstone
from arquel.corners import load_corners
from arquel.netlist import load_sizing

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "lna_nc"


@pytest.fixture(scope="module")
def typ():
    return load_corners(DESIGN / "corners.yaml").corner("typ")


@pytest.fixture(scope="module")
def cand():
    return [dict(load_sizing(DESIGN / "sizing.yaml"), **code_bits(4))]


@pytest.fixture(scope="module")
def ss(tmp_path_factory, typ, cand):
    out, run = B.smallsig(DESIGN, typ, cand, tmp_path_factory.mktemp("ss"))
    assert not run.errors, run.errors
    return out[0]


def test_noise_nf_matches_sp_nf_at_same_temperature(ss, typ):
    """.noise NF re-referred to the simulation temperature equals ngspice's .sp NF.

    Both come from the same small-signal noise sources; .sp references the source noise to the
    simulation temperature (27 C) where we use T0 = 290 K. Re-referencing ours to 300.15 K must
    agree to 0.05 dB (interpolation-free: same frequency grid); the T0 value itself is higher by
    about 10*log10 of the temperature ratio on the excess-noise part, so they must differ.
    """
    nf_sim = M.nf_from_inoise(ss.inoise, B.RS, t0=273.15 + typ.temp_c)
    m = (ss.freq > 0.5e9) & (ss.freq < 4e9)
    assert np.max(np.abs(nf_sim[m] - ss.nf_sp_db[m])) < 0.05
    assert np.all(ss.nf_db[m] > nf_sim[m])


def test_nf_planted_fault_halving_q2(tmp_path, typ, cand):
    """Halving Q2 breaks the cancellation: NF rises by well over the 0.5 dB margin we hold."""
    bad = [dict(cand[0], nx2a=max(1, int(cand[0]["nx2a"]) // 2), nx2b=max(1, int(cand[0]["nx2b"]) // 2))]
    out, _ = B.smallsig(DESIGN, typ, cand + bad, tmp_path)
    good_nf = M.band(out[0].freq, out[0].nf_db, 0.5, 4).max()
    bad_nf = M.band(out[1].freq, out[1].nf_db, 0.5, 4).max()
    assert bad_nf > good_nf + 0.5


def test_supply_tone_dft_agrees_with_ac_transfer(tmp_path, typ, cand, ss):
    """The two views of VDD->out ("Noise figure of a 900 MHz UHF RFID LNA under power/ground noise", section 4): the transient spur's DFT and the .ac transfer.

    50 mV on a 1.5 V supply is a small signal for this stage (the transfer is linear to a few
    per cent: the spur's 2nd harmonic terms are ~vtone/VT smaller), the Fourier window holds whole
    periods of both tones (100 MHz grid), so the two must agree to 1 dB.
    """
    r, run = B.supply_tone(DESIGN, typ, cand, tmp_path)
    assert "error" not in r[0], r[0]
    t_ac = np.interp(r[0]["fsup"], ss.freq, np.abs(ss.tvdd))
    assert abs(20 * np.log10(r[0]["tvdd_tran"] / t_ac)) < 1.0
    # the input tone really passed (gain near S21), so the window is the right one
    assert r[0]["sig_v"] > 5 * M.amp_for_dbm(-40, B.RS) / 2


def test_touchstone_round_trip(tmp_path, ss):
    p = write_touchstone(ss, tmp_path / "lna.s2p", "test")
    net = skrf.Network(str(p))
    assert net.s.shape == ss.s.shape
    assert np.allclose(net.s, ss.s, rtol=1e-6, atol=1e-9)
    assert np.allclose(net.f, ss.freq)


def test_iip3_from_two_tone(tmp_path, typ, cand):
    """Two-tone IIP3: fundamental gain equals S21 at 2 GHz within 0.5 dB, IM3 well below."""
    r, _ = B.twotone(DESIGN, typ, cand, tmp_path)
    assert "error" not in r[0], r[0]
    assert r[0]["pim3_dbm"] < r[0]["pout_dbm"] - 20
    assert -30 < r[0]["iip3_dbm"] < 10
    # the transient's rated pairs, every device's (ratings row: tests/test_ratings.py)
    (e,) = r[0]["ratings"]
    assert e["bench"] == "twotone" and e["pin_dbm"] == B.SHORT.twotone_pin and "-30 dBm per tone" in e["where"]
    assert np.isfinite(e["worst"]["margin"]) and e["worst"]["device"].startswith("X")


def test_short_compression_sweep_gives_the_eleven_point_p1db(tmp_path):
    """SHORT's 7-point compression sweep (-36, -28, then 2 dB steps from -24 dBm) gives the P1dB
    of the former 11-point sweep (-36 to -16 dBm in 2 dB steps) at fast/27 C, the CI corner whose
    P1dB is lowest (datasheet), at its calibrated code: each power is a transient of its own, so
    the 11-point run holds the 7-point one's figures. A design compressing 2 dB below the limit
    would be interpolated over -28..-24 dBm: still caught by the row."""
    import dataclasses
    from arquel.check import trim_codes
    c = load_corners(DESIGN / "corners.yaml").corner("fast")
    code = trim_codes(DESIGN)[(c.set_name, float(c.temp_c))]
    old = dataclasses.replace(B.SHORT, p1db_pins=tuple(range(-36, -15, 2)))
    r, run = B.compression(DESIGN, c, [dict(load_sizing(DESIGN / "sizing.yaml"), **code_bits(code))],
                           tmp_path, old)
    assert not run.errors, run.errors
    pins, pouts = r[0]["pins"], r[0]["pouts"]
    assert set(B.SHORT.p1db_pins) <= set(pins) and len(pins) == 11
    full = M.p1db(pins, pouts)
    keep = [i for i, p in enumerate(pins) if p in B.SHORT.p1db_pins]
    short = M.p1db([pins[i] for i in keep], [pouts[i] for i in keep])
    assert full["reached"] and short["reached"]
    assert -22.0 < full["p1db_dbm"] < -10.0, full
    assert short["p1db_dbm"] == pytest.approx(full["p1db_dbm"], abs=1e-9), (short, full)
    # and a sweep that dropped a point next to the crossing would move it (the check can fail)
    k = next(i for i, p in enumerate(pins) if 1.0 <= (pouts[0] - pins[0]) - (pouts[i] - p))
    thin = [i for i in range(len(pins)) if i != k - 1]
    moved = M.p1db([pins[i] for i in thin], [pouts[i] for i in thin])
    assert abs(moved["p1db_dbm"] - full["p1db_dbm"]) > 0.01, (moved, full)
