"""Hand-analysis formulas (arquel.handcalc) against ngspice on ideal-element decks.

Decks live in tests/cases; they hold only ideal controlled sources and
resistors, so they need neither the kit models nor its .spiceinit.
"""

from __future__ import annotations

import math

import pytest

from arquel import handcalc as hc
from spice_util import render, run_deck

RS = 50.0
GM1 = 1.0 / RS
RN = 1e9  # ohm, noise probe at Q1's collector (loads it by < 1e-6)
F_TEST = 1e6  # Hz; the ideal decks are frequency-independent

# Drive blocks for the single-stage deck: (drive element(s), control script)
DRIVES = {
    "rin": ("Itest 0 in dc 1m ac 1",
            "op\nlet r = v(in)/1m\necho \"RESULT op $&r\"\n"
            "ac lin 1 1e6 1e6\nlet r2 = mag(v(in))\necho \"RESULT ac $&r2\""),
    "av": ("Vin in 0 dc 1m ac 1",
           "op\nlet r = v(x)/v(in)\necho \"RESULT op $&r\"\n"
           "ac lin 1 1e6 1e6\nlet r2 = real(v(x))\necho \"RESULT ac $&r2\""),
    "rout": ("Rsrc in 0 {rs}\nItest 0 x dc 1m ac 1",
             "op\nlet r = v(x)/1m\necho \"RESULT op $&r\"\n"
             "ac lin 1 1e6 1e6\nlet r2 = mag(v(x))\necho \"RESULT ac $&r2\""),
}


def stage(tmp_path, what: str, rf: float, rpi: float, ro: float, gm1: float = GM1) -> dict[str, float]:
    drive, control = DRIVES[what]
    return run_deck(render("sfb_stage.cir", gm1=gm1, rf=rf, rpi=rpi, ro=ro, rs=RS,
                           drive=drive, control=control, drive_comment=f"Drive: {what}."), tmp_path)


# Realistic finite r_pi and r_o: beta = gm1*rpi = 200, gm1*ro = 1000 (ro = 50 kohm).
# Tolerance argument: with finite r_pi and r_o the exact results are
#   1/Rin  = 1/rpi + (gm1 + 1/ro)/(1 + RF/ro)
#   AV     = (1 - gm1*RF)/(1 + RF/ro)
#   Rout   = ((RS||rpi) + RF)/(1 + gm1*(RS||rpi)) || ro
# so the first-order formulas err by at most 1/beta + 1/(gm1*ro) + RF/ro
# (Rin), RF/ro (AV), RS/rpi + Rout/ro (Rout): 0.5 + 0.1 + 0.7 = 1.3 % for
# RF = 350 ohm. We allow 2 % there, and 1e-4 for the near-ideal deck.
REAL = dict(rpi=200 / GM1, ro=1000 / GM1)
IDEAL = dict(rpi=1e12, ro=1e12)


@pytest.mark.parametrize("a", [4.0, 8.0, 12.0])
@pytest.mark.parametrize("dev,tol", [(IDEAL, 1e-4), (REAL, 0.02)])
def test_rin_av_rout(tmp_path, a, dev, tol):
    rf = hc.rf_cancel(a, RS)
    r = stage(tmp_path, "rin", rf, **dev)
    assert r["op"] == pytest.approx(hc.rin(GM1), rel=tol)
    assert r["ac"] == pytest.approx(hc.rin(GM1), rel=tol)
    r = stage(tmp_path, "av", rf, **dev)
    assert r["op"] == pytest.approx(hc.av(GM1, rf), rel=tol)
    assert r["ac"] == pytest.approx(hc.av(GM1, rf), rel=tol)
    r = stage(tmp_path, "rout", rf, **dev)
    assert r["op"] == pytest.approx(hc.rout(RS, rf), rel=tol)
    assert r["ac"] == pytest.approx(hc.rout(RS, rf), rel=tol)


def test_rout_general_gm1(tmp_path):
    """Unmatched input (gm1 = 30 mS): Rout = (RS+RF)/(1+gm1*RS), not (RS+RF)/2."""
    gm1, rf = 0.03, 300.0
    r = stage(tmp_path, "rout", rf, gm1=gm1, **IDEAL)
    assert r["ac"] == pytest.approx(hc.rout(RS, rf, gm1), rel=1e-4)
    assert abs(r["ac"] - hc.rout(RS, rf)) > 10.0


def lna(tmp_path, a: float, rf: float, vs_ac: float = 1.0, i_ac: float = 0.0,
        rpi: float = 1e12, gm1: float = GM1) -> dict[str, float]:
    return run_deck(render("lna_ideal.cir", gm1=gm1, rf=rf, a=a, gm3=1 / RS, rs=RS, rl=RS,
                           rpi=rpi, rn=RN, vs_ac=vs_ac, i_ac=i_ac, f=F_TEST), tmp_path)


@pytest.mark.parametrize("a", [4.0, 8.0, 12.0])
def test_lna_gain(tmp_path, a):
    rf = hc.rf_cancel(a, RS)
    r = lna(tmp_path, a, rf)
    s21 = 2 * r["vout"]
    assert s21 == pytest.approx(abs(hc.lna_gain(GM1, rf, a / RS, 1 / RS, RS, RS)), rel=1e-4)
    assert s21 == pytest.approx(a - 1.0, rel=1e-4)  # |S21| = A - 1 at full cancellation


@pytest.mark.parametrize("a", [4.0, 8.0, 12.0])
def test_cancellation_rf_a_minus_1(tmp_path, a):
    """A current at Q1's collector vanishes at the output iff RF = (A-1)*RS.

    Injected 1 A at x: with RF = (A-1)*RS the output is ~0; with the brief's
    RF = (1+A)*RS the residual is exactly RS/2 ohm * 1 A (hand result: v_x/v_in
    = A+2 while Q2 subtracts only A*v_in).
    """
    ok = lna(tmp_path, a, hc.rf_cancel(a, RS), vs_ac=0.0, i_ac=1.0)
    brief = lna(tmp_path, a, hc.rf_brief(a, RS), vs_ac=0.0, i_ac=1.0)
    assert ok["vx"] > 10.0  # the injected current does move the collector node
    assert ok["vout"] < 1e-6 * ok["vx"]
    assert brief["vout"] == pytest.approx(RS / 2, rel=1e-4)
    # the input sees v_x attenuated by RS/(RS+RF) = 1/A
    assert ok["vin"] == pytest.approx(ok["vx"] / a, rel=1e-4)


@pytest.mark.parametrize("a", [4.0, 8.0])
def test_cancellation_noise(tmp_path, a):
    """.noise: the probe resistor at Q1's collector is silent at the output with
    RF = (A-1)*RS and clearly audible with RF = (1+A)*RS or with Q2 halved."""
    ok = lna(tmp_path, a, hc.rf_cancel(a, RS))["onoise"]
    brief = lna(tmp_path, a, hc.rf_brief(a, RS))["onoise"]
    halved = lna(tmp_path, a / 2, hc.rf_cancel(a, RS))["onoise"]
    # probe current noise sqrt(4kT/RN) ~ 4.1e-12 A/rtHz times RS/2 ~ 1.0e-10 V/rtHz
    i_n = math.sqrt(4 * 1.380649e-23 * 300.15 / RN)
    assert brief == pytest.approx(i_n * RS / 2, rel=1e-3)
    assert ok < 1e-6 * brief
    assert halved > 0.3 * brief


def test_cancellation_finite_rpi(tmp_path):
    """With beta = 200 the cancellation is no longer exact but still deep (> 30 dB)."""
    a = 8.0
    ok = lna(tmp_path, a, hc.rf_cancel(a, RS), vs_ac=0.0, i_ac=1.0, rpi=200 / GM1)
    brief = lna(tmp_path, a, hc.rf_brief(a, RS), vs_ac=0.0, i_ac=1.0, rpi=200 / GM1)
    assert ok["vout"] < brief["vout"] / 30


@pytest.mark.parametrize("a,p1", [(8.0, 2), (6.0, 3), (10.0, 1)])
def test_bias_relations_kcl(tmp_path, a, p1):
    """Q2 = A*Q1 and P2 = (A-1)*P1 leave Q3 with exactly Q1's current (so Q3 = Q1, 1/gm3 = RS)."""
    nx1 = 2
    i_unit = 0.26e-3
    r = run_deck(render("bias_kcl.cir", p1_units=p1, i_unit=i_unit, p2_units=hc.p2_units(a, p1),
                        q2_ratio=hc.q2_nx(a, nx1) / nx1), tmp_path)
    assert r["iq1"] == pytest.approx(p1 * i_unit, rel=1e-6)
    assert r["iq3"] == pytest.approx(r["iq1"], rel=1e-6)
    assert hc.q3_nx(nx1) == nx1
