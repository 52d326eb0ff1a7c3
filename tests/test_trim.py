"""Trim calibration: the specification's trim invariant over every corner set at 0, 27 and 85 C (short form)."""
from __future__ import annotations

import csv
import subprocess
import sys
from pathlib import Path

import pytest

from arquel import benches as B
from arquel.check import code_bits
from arquel.trim import GAIN_TOL_DB, calibrate

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lna_nc"


def arquel(*args: str) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "arquel.cli", *args], cwd=ROOT,
                          capture_output=True, text=True)


@pytest.fixture(scope="module")
def calibrated(tmp_path_factory):
    return calibrate(DESIGN, form=B.SHORT, build=tmp_path_factory.mktemp("trim"))


def test_invariant_every_corner_and_temperature(calibrated):
    """At every corner set and temperature some code restores S21 to within 1 dB of typical
    while NF, S11 and current stay inside their limits."""
    chosen, every = calibrated
    assert len(chosen) == 5 * 3  # typ, slow, fast, sf, fs at 0, 27, 85 C
    for r in chosen:
        assert r["pass"], r
        assert r["s21_err_db"] <= GAIN_TOL_DB
    # the trim really moves gain: over the 8 codes S21 spans more than the 1 dB tolerance at the
    # slow corner, monotonic in the code
    slow = [x["s21_min_db"] for x in every[("slow", 85.0)]]
    assert max(slow) - min(slow) > GAIN_TOL_DB and slow == sorted(slow)


def test_committed_table_matches_calibration(calibrated):
    """trim_table.csv is the calibration of the committed design (codes equal)."""
    chosen, _ = calibrated
    with (DESIGN / "trim_table.csv").open() as fh:
        table = {(r["corner"], float(r["temp_c"])): int(r["code"]) for r in csv.DictReader(fh)}
    for r in chosen:
        assert table[(r["corner"], r["temp_c"])] == r["code"], r


def test_slow_corner_needs_trim(calibrated, tmp_path):
    """At slow/85 C the nominal code leaves S21 more than 1 dB from typical (the invariant
    broken); the calibrated code brings it back, and `arquel check` uses that code."""
    chosen, every = calibrated
    rows = every[("slow", 85.0)]
    assert rows[3]["s21_err_db"] > GAIN_TOL_DB, rows[3]
    best = [r for r in chosen if (r["corner"], r["temp_c"]) == ("slow", 85.0)][0]
    assert best["code"] != 3 and best["s21_err_db"] <= GAIN_TOL_DB and best["pass"], best
    good = arquel("check", str(DESIGN), "--corners", "slow", "--short", "--small-only",
                  "--build", str(tmp_path / "b"))
    assert good.returncode == 0, good.stdout + good.stderr
    assert f"code {best['code']}" in good.stderr


def test_bad_trim_input():
    r = arquel("trim", str(DESIGN), "--corners", "typ,bogus")
    assert r.returncode == 1 and "bogus" in r.stderr and "corners.yaml" in r.stderr
    with pytest.raises(ValueError, match="0..7"):
        code_bits(8)
