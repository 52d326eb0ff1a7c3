"""Spec loader: the real spec loads; each kind of fault raises SpecError naming file and field."""

from __future__ import annotations

from pathlib import Path

import pytest
import yaml

from arquel.spec import ROW_UNITS, SpecError, load_spec

ROOT = Path(__file__).resolve().parent.parent
SPEC = ROOT / "designs" / "lna_nc" / "spec.yaml"
CASES = Path(__file__).parent / "cases" / "specs"


def test_real_spec_loads_all_rows():
    s = load_spec(SPEC.parent)
    assert list(s.rows) == list(ROW_UNITS)
    assert s.design.rs_ohm == 50 and s.design.vdd == 1.5
    assert s.design.bounds["A"] == (4, 12)
    assert s.row("s21").band == (0.2, 4.0) and s.row("nf").band == (0.5, 4.0)
    assert s.row("iip3").f_ghz == 2.0 and s.row("iip3").tone_spacing_mhz == 10
    # every limit equals its starting figure (milestone one revised none)
    for r in s.rows.values():
        assert r.reason is None
        # the power-down row's brief is the "<= 50 uA", its limit in the row unit mA
        figure = f"{abs(r.limit) * 1e3:g} uA" if r.unit == "mA" and "uA" in r.brief else f"{abs(r.limit):g}"
        assert figure in r.brief, r.name
    assert s.row("powerdown_current").limit == 0.05 and s.row("powerdown_current").kind == "max"


def test_check_margins():
    s = load_spec(SPEC)
    assert s.check("s21", 16.0) == (True, pytest.approx(1.0))
    assert s.check("s21", 14.5) == (False, pytest.approx(-0.5))
    assert s.check("nf", 3.0) == (True, pytest.approx(0.5))
    assert s.check("s11", -8.0) == (False, pytest.approx(-2.0))
    assert s.check("supply", 1.5)[0] and not s.check("supply", 1.4)[0]
    assert s.check("area", 0.05) == (False, pytest.approx(-0.01))
    assert s.check("nf", float("nan"))[0] is False
    with pytest.raises(SpecError, match="no row 'gain'"):
        s.check("gain", 1.0)


def _write(tmp_path: Path, mutate) -> Path:
    d = yaml.safe_load(SPEC.read_text())
    mutate(d)
    p = tmp_path / "spec.yaml"
    p.write_text(yaml.safe_dump(d, sort_keys=False))
    return p


def _raises(path: Path, *fragments: str) -> str:
    with pytest.raises(SpecError) as e:
        load_spec(path)
    msg = str(e.value)
    assert str(path) in msg
    for f in fragments:
        assert f in msg, msg
    return msg


def test_malformed_yaml_reports_line():
    _raises(CASES / "malformed.yaml", "malformed YAML", "line ")


def test_missing_row():
    _raises(CASES / "missing_row.yaml", "rows.p1db_in", "missing row")


def test_bad_band_file():
    _raises(CASES / "bad_band.yaml", "rows.nf.band", "below")


@pytest.mark.parametrize("mutate,fragments", [
    (lambda d: d["rows"]["s21"].update(gain=3), ("rows.s21.gain", "unknown field")),
    (lambda d: d.update(extra=1), ("extra", "unknown field")),
    (lambda d: d["design"].update(rl=50), ("design.rl", "unknown field")),
    (lambda d: d["rows"].update(gain={"brief": "x"}), ("rows.gain", "unknown row")),
    (lambda d: d["rows"]["nf"].update(unit="dBm"), ("rows.nf.unit", "'dB'")),
    (lambda d: d["rows"]["area"].update(unit="um2"), ("rows.area.unit", "mm2")),
    (lambda d: d["rows"]["s21"].update(band=[0.2, 200]), ("rows.s21.band", "outside")),
    (lambda d: d["rows"]["s21"].update(band=[0.001, 4]), ("rows.s21.band", "outside")),
    (lambda d: d["rows"]["s21"].update(band=[4, 4]), ("rows.s21.band",)),
    (lambda d: d["rows"]["s21"].update(band=[1]), ("rows.s21.band", "[low, high]")),
    (lambda d: d["rows"]["s21"].update(limit="15 dB"), ("rows.s21.limit", "number")),
    (lambda d: d["rows"]["s21"].update(limit=True), ("rows.s21.limit", "number")),
    (lambda d: d["rows"]["s21"].pop("limit"), ("rows.s21.limit", "missing")),
    (lambda d: d["rows"]["s21"].update(kind="atleast"), ("rows.s21.kind",)),
    (lambda d: d["design"]["bounds"].update(A=[12, 4]), ("design.bounds.A", "low 12")),
    (lambda d: d["design"].update(bounds={}), ("design.bounds", "non-empty")),
    (lambda d: d["design"]["bounds"].update(nx1="1..4"), ("design.bounds.nx1",)),
    (lambda d: d["design"].pop("vdd"), ("design.vdd", "missing")),
    (lambda d: d.pop("rows"), ("rows", "missing")),
])
def test_faults_name_file_and_field(tmp_path, mutate, fragments):
    _raises(_write(tmp_path, mutate), *fragments)


def test_unreadable_file(tmp_path):
    _raises(tmp_path / "nope.yaml", "cannot read")
