"""Hand sizing figures and the CLI."""

from __future__ import annotations

from pathlib import Path

import pytest

from arquel import handcalc as hc
from arquel.cli import COMMANDS, main
from arquel.spec import load_spec

DESIGN = Path(__file__).resolve().parent.parent / "designs" / "lna_nc"


def test_relations():
    assert hc.rf_cancel(8, 50) == 350 and hc.rf_brief(8, 50) == 450
    assert hc.q2_nx(8, 2) == 16 and hc.q3_nx(2) == 2 and hc.p2_units(8, 2) == 14
    assert hc.rin(0.02) == pytest.approx(50) and hc.av(0.02, 350) == pytest.approx(-6)
    assert hc.rout(50, 350) == pytest.approx(200)
    # |S21| = (gm1*RF - 1)/2 + A/2 = A - 1 at cancellation
    assert abs(hc.lna_gain(0.02, 350, 8 / 50, 1 / 50, 50, 50)) == pytest.approx(7)


def test_initial_sizing_lna_nc():
    s = hc.initial_sizing(load_spec(DESIGN))
    assert s["gm1"] == pytest.approx(0.02)
    assert s["Ic1"] == pytest.approx(0.517e-3, rel=0.01)
    assert s["A"] == 8 and s["RF"] == pytest.approx(350)
    assert s["Ic2"] == pytest.approx(8 * s["Ic3"]) and s["Ic3"] == pytest.approx(s["Ic1"])
    assert s["I_P2"] == pytest.approx(7 * s["I_P1"])
    assert s["I_total_core"] == pytest.approx(9 * s["Ic1"])
    assert s["I_total_core"] < 8e-3
    assert s["S21_dB_low"] >= 15.0
    assert 1.0 < s["NF_dB"] < 3.5
    assert s.noise["Q1/P1 (cancelled)"] == 0.0
    assert s.noise["RF thermal"] == pytest.approx(1 / 7)


def test_supply_rejection_helper():
    # RC corner far below f: 1st-order roll-off plus the 6 dB output divider
    assert hc.follower_bias_rejection_db(0.0, 1e3, 1e-12) == pytest.approx(6.02, abs=0.01)
    r = hc.follower_bias_rejection_db(2e8, 2080, 1.35e-12)
    assert 17.0 < r < 17.6  # omega*R*C = 3.53 -> 11.3 dB, plus 6.0 dB


def test_cli_handcalc(capsys):
    assert "handcalc" in COMMANDS
    assert main(["handcalc", str(DESIGN)]) == 0
    out = capsys.readouterr().out
    assert "RF" in out and "350" in out and ">= 15 dB over 0.2-4 GHz" in out


def test_cli_bad_spec(tmp_path, capsys):
    (tmp_path / "spec.yaml").write_text("design: [\n")
    assert main(["handcalc", str(tmp_path)]) == 2
    assert "malformed YAML" in capsys.readouterr().err


def test_supply_to_output_paths():
    f, rt, cf = 0.2e9, 2080.0, 1.35e-12
    follower_only = hc.supply_to_output(f, rt, cf, 0.0, 2.6e-3, 780.0, 1.35e-12, 50.0)
    assert -20 * __import__("math").log10(abs(follower_only)) == pytest.approx(
        hc.follower_bias_rejection_db(f, rt, cf), abs=1e-9)
    # P2's gate not tracking VDD costs rejection: draft bias is ~7 dB worse at 0.2 GHz
    both = hc.supply_to_output(f, rt, cf, 0.029, 2.6e-3, 780.0, 1.35e-12, 50.0)
    assert abs(both) > 2 * abs(follower_only)
