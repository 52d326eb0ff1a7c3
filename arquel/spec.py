"""Specification loader: ``spec.yaml`` -> typed :class:`Spec`.

A spec file has two top-level blocks:

``design``
    ``rs_ohm`` (source/load resistance, ohm), ``vdd`` (V) and ``bounds``
    (optimiser variables, ``name: [low, high]``), optional ``name``.
``rows``
    one entry per row of the starting table (all are required; the row set is
    the block's, :data:`BLOCK_ROWS` by ``design.name``, the LNA's by default). Each row
    has ``brief`` (the starting figure's text, unchanged), ``limit`` (frozen number),
    ``unit``, ``kind`` (min|max|equal|report; a ``report`` row is measured and printed, has
    no ``limit`` and never fails) and, where the brief gives them,
    ``band`` ([f_lo_GHz, f_hi_GHz]), ``f_GHz``, ``tone_spacing_MHz``;
    ``reason`` only where ``limit`` differs from the brief; ``tol`` (same
    unit) for ``equal`` rows; ``note`` free text.
``checks``
    the limits of the block's gates that are not rows (design-review margins, the trim rule,
    the Monte Carlo yield target, the layout checks' limits), frozen as the rows are; the fields
    are the block's, :data:`BLOCK_CHECKS` (each required, none other allowed). A block whose
    spec.yaml bytes key a committed fixture (``mixer_iq``: arquel/mixer_ci.py INPUTS) keeps this
    section in ``checks.yaml`` beside it instead; one of the two places holds it, never both.

Every validation problem raises :class:`SpecError` naming the file and the
field (``rows.s21.band`` style).
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import yaml

#: Required rows and the unit each must use.
ROW_UNITS: dict[str, str] = {
    "supply": "V",
    "supply_current": "mA",
    "s21": "dB",
    "nf": "dB",
    "s11": "dB",
    "s22": "dB",
    "iip3": "dBm",
    "p1db_in": "dBm",
    "supply_rejection": "dB",
    "area": "mm2",
    "stability": "mu",  # a row added beyond the brief (BRIEF.md), not a revision of one
    "powerdown_current": "mA",  # issue 16: supply current with pd high, every corner set x 0/27/85 C
    "ratings": "violations",  # device terminal pairs beyond the kit rating, DC and transient (issue 40)
}

#: Rows of the bypass switch (issue 16), chosen when ``design.name`` is ``bypass_sw``.
SWITCH_ROW_UNITS: dict[str, str] = {
    "il": "dB",               # bypass: insertion loss, worst over the band
    "s11_bypass": "dB",
    "s22_bypass": "dB",
    "p1db_in": "dBm",         # bypass, input 1 dB compression
    "iip3": "dBm",            # bypass, two tones near 2 GHz
    "supply_current": "mA",   # bypass: vdd and en together
    "lna_rows": "rows",       # LNA mode: LNA rows failed with the switch attached
    "nf_delta": "dB",         # LNA mode: NF(LNA + switch) - NF(LNA), worst over the NF band
    "s21_delta": "dB",        # LNA mode: S21(LNA) - S21(LNA + switch), worst over the band
    "stability": "mu",        # LNA mode, LNA + switch, 10 MHz - 50 GHz
    "mode_time": "us",        # gain within 0.5 dB of final after the en edge
    "area": "mm2",            # switch alone
    "area_combined": "mm2",   # LNA + switch laid out whole
    "ratings": "violations",  # device terminal pairs beyond the kit rating (row added beyond the brief)
}

#: Rows of the I/Q passive mixer and the LNA -> mixer front-end (issue 17), ``mixer_iq``.
MIXER_ROW_UNITS: dict[str, str] = {
    "cg": "dB",               # RF available-source voltage (EMF/2) -> differential I IF voltage
    "nf_dsb": "dB",           # DSB NF of LNA -> mixer (I output), SSB reported beside it
    "iip3": "dBm",            # two tones near 2 GHz, IM3 products at the IF
    "p1db_in": "dBm",         # input 1 dB compression of the conversion gain
    "iq_gain": "dB",          # I/Q gain mismatch, Monte Carlo 3 sigma
    "iq_phase": "deg",        # I/Q phase error, Monte Carlo 3 sigma
    "lo_leak": "dBm",         # LO power at the RF input port (LNA input), LNA attached
    "if_bw": "MHz",           # IF -3 dB bandwidth
    "area": "mm2",            # mixer alone
    "area_combined": "mm2",   # LNA + switch + mixer laid out whole
    "lo_load": "fF",          # LO load per phase (report)
    "lo_power": "mW",         # LO drive power C V^2 f, 4 phases (report)
    "ratings": "violations",  # device terminal pairs beyond the kit rating (row added beyond the brief)
}

#: Row table per block (``design.name``); a block not listed uses the LNA's rows.
BLOCK_ROWS: dict[str, dict[str, str]] = {"lna_nc": ROW_UNITS, "bypass_sw": SWITCH_ROW_UNITS,
                                         "mixer_iq": MIXER_ROW_UNITS}

KINDS = ("min", "max", "equal", "report")
ROW_FIELDS = {"brief", "limit", "unit", "kind", "band", "f_GHz", "tone_spacing_MHz",
              "reason", "tol", "note"}
DESIGN_FIELDS = {"name", "rs_ohm", "vdd", "bounds"}
TOP_FIELDS = {"design", "rows", "checks"}
#: a side file holding a block's ``checks`` (and its corner ``sets``, arquel/corners.py)
CHECKS_FILE = "checks.yaml"

#: margins of the LNA's rows (spec units) a design review asks for
_LNA_MARGIN_ROWS = {"s21", "nf", "s11", "s22", "supply_current", "supply_rejection", "stability",
                    "iip3", "p1db_in"}
#: Fields of each block's ``checks`` section and their kind: ``number`` (finite), ``positive``,
#: ``fraction`` (0..1], ``code`` (trim code 0..7), ``margins:<keys>`` (a mapping of some of those
#: keys to positive numbers), ``pairs`` (centroid groups ``A:B`` or ``A:B:Np``, N unit pitches),
#: ``tols`` (figure -> [tolerance >= 0, unit]), ``corner_pairs`` (``name@temperature`` strings).
BLOCK_CHECKS: dict[str, dict[str, str]] = {
    "lna_nc": {
        "trim_nominal_code": "code",     # the typical design's trim code
        "trim_gain_tol_dB": "positive",  # BRIEF invariant: a code restores S21 to within this of typical
        "mc_yield_min": "fraction",      # Monte Carlo yield target of arquel check --mc
        "select_margin": "margins:" + ",".join(sorted(_LNA_MARGIN_ROWS)),   # arquel optimize adoption
        "search_margin": "margins:" + ",".join(sorted(_LNA_MARGIN_ROWS | {"trim_err"})),  # arquel size
        "postlayout_margin": "margins:" + ",".join(sorted(_LNA_MARGIN_ROWS)),  # datasheet, issue 15
        "guard_gap_um": "positive",      # layout/guard_check.py: Activ to the nearest contact
        "centroid_um": "positive",       # layout/centroid_check.py: centroid offset
        "centroid_grid_um": "positive",  # added to a pitch-counted limit (layout grid rounding)
        "centroid_pairs": "pairs",
        "search_pairs": "corner_pairs",  # arquel size: the binding corner@temperature pairs beside typ
    },
    "bypass_sw": {
        "mode_time_settle_dB": "positive",  # mode_time: gain within this of its final value
        "size_margin_dB": "positive",       # arquel switch size: margin on il, s11/s22, nf/s21 deltas
    },
    "mixer_iq": {
        "search_margin_dB": "positive",     # arquel mixer size: margin on the predicted CG/NF rows
        "lna_s21_worst_dB": "number",       # the LNA's worst S21 over its corners (its datasheet)
        "lna_nf_worst_dB": "number",        # the LNA's worst NF over its corners (its datasheet)
        "nf_method_dB": "positive",         # arquel mixer-nf: method (a) against the derivation
        "nf_method_sigma": "positive",      # arquel mixer-nf: method (b) within this many sigma
        "ci_form_tol": "tols",              # arquel mixer ci-form: CI form against the long form
    },
}
BAND_MIN_GHZ = 0.01
BAND_MAX_GHZ = 100.0


class SpecError(ValueError):
    """A spec file is malformed; the message names the file and the field."""


@dataclass(frozen=True)
class Row:
    """One frozen specification row.

    ``limit`` is in ``unit``; ``band`` is (f_lo, f_hi) in GHz or None;
    ``f_ghz`` a single test frequency in GHz; ``tone_spacing_mhz`` in MHz.
    """

    name: str
    brief: str
    limit: float
    unit: str
    kind: str
    band: tuple[float, float] | None = None
    f_ghz: float | None = None
    tone_spacing_mhz: float | None = None
    reason: str | None = None
    tol: float = 0.0
    note: str | None = None


@dataclass(frozen=True)
class Design:
    """Design-level constants: ``rs_ohm`` (ohm), ``vdd`` (V), optimiser ``bounds``."""

    rs_ohm: float
    vdd: float
    bounds: dict[str, tuple[float, float]]
    name: str = ""


@dataclass(frozen=True)
class Spec:
    """A loaded spec: its source ``path``, ``design`` block and ``rows`` by name."""

    path: Path
    design: Design
    rows: dict[str, Row] = field(default_factory=dict)
    checks: dict[str, Any] = field(default_factory=dict)
    checks_path: Path | None = None

    def limit(self, name: str) -> Any:
        """Field ``name`` of the ``checks`` section; raises :class:`SpecError` naming the file."""
        try:
            return self.checks[name]
        except KeyError:
            raise SpecError(f"{self.checks_path or self.path}: checks.{name}: missing "
                            f"(fields: {', '.join(self.checks) or 'none'})") from None

    def row(self, name: str) -> Row:
        """Row ``name``; raises :class:`SpecError` if the spec has no such row."""
        try:
            return self.rows[name]
        except KeyError:
            raise SpecError(f"{self.path}: no row {name!r} (rows: {', '.join(self.rows)})") from None

    def check(self, row: str | Row, measured: float) -> tuple[bool, float]:
        """Hold ``measured`` (in the row's unit) against the row's frozen limit.

        Returns ``(passed, margin)``; ``margin`` is in the row's unit, positive
        when passing, negative when failing (for ``equal`` rows: ``tol`` minus
        the absolute error).
        """
        r = row if isinstance(row, Row) else self.row(row)
        if r.kind == "report":
            return True, math.inf
        if r.kind == "min":
            margin = measured - r.limit
        elif r.kind == "max":
            margin = r.limit - measured
        else:
            margin = r.tol - abs(measured - r.limit)
        if math.isnan(margin):
            return False, margin
        return margin >= 0.0, margin


def _err(path: Path, where: str, msg: str) -> SpecError:
    return SpecError(f"{path}: {where}: {msg}")


def _number(path: Path, where: str, value: Any) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise _err(path, where, f"expected a number, got {value!r}")
    v = float(value)
    if not math.isfinite(v):
        raise _err(path, where, f"expected a finite number, got {value!r}")
    return v


def _mapping(path: Path, where: str, value: Any, allowed: set[str]) -> dict[str, Any]:
    if not isinstance(value, dict):
        raise _err(path, where, f"expected a mapping, got {type(value).__name__}")
    unknown = sorted(str(k) for k in value if k not in allowed)
    if unknown:
        raise _err(path, f"{where}.{unknown[0]}" if where else unknown[0],
                   f"unknown field (allowed: {', '.join(sorted(allowed))})")
    return value


def _pair(path: Path, where: str, value: Any) -> tuple[float, float]:
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise _err(path, where, f"expected [low, high], got {value!r}")
    lo, hi = (_number(path, where, v) for v in value)
    return lo, hi


def _parse_band(path: Path, where: str, value: Any) -> tuple[float, float]:
    lo, hi = _pair(path, where, value)
    if lo >= hi:
        raise _err(path, where, f"band low {lo} GHz must be below high {hi} GHz")
    if lo < BAND_MIN_GHZ or hi > BAND_MAX_GHZ:
        raise _err(path, where, f"band [{lo}, {hi}] GHz outside {BAND_MIN_GHZ}..{BAND_MAX_GHZ} GHz")
    return lo, hi


def _parse_row(path: Path, name: str, raw: Any, units: dict[str, str] = ROW_UNITS) -> Row:
    where = f"rows.{name}"
    d = _mapping(path, where, raw, ROW_FIELDS)
    report = d.get("kind") == "report"
    for req in ("brief", "unit", "kind") + (() if report else ("limit",)):
        if req not in d:
            raise _err(path, f"{where}.{req}", "missing field")
    if report and "limit" in d:
        raise _err(path, f"{where}.limit", "a report row has no limit")
    if not isinstance(d["brief"], str) or not d["brief"].strip():
        raise _err(path, f"{where}.brief", "expected the starting figure's text")
    limit = math.nan if report else _number(path, f"{where}.limit", d["limit"])
    unit = d["unit"]
    if unit != units[name]:
        raise _err(path, f"{where}.unit", f"row {name!r} must be in {units[name]!r}, got {unit!r}")
    kind = d["kind"]
    if kind not in KINDS:
        raise _err(path, f"{where}.kind", f"expected one of {', '.join(KINDS)}, got {kind!r}")
    band = _parse_band(path, f"{where}.band", d["band"]) if "band" in d else None
    f_ghz = None
    if "f_GHz" in d:
        f_ghz = _number(path, f"{where}.f_GHz", d["f_GHz"])
        if not BAND_MIN_GHZ <= f_ghz <= BAND_MAX_GHZ:
            raise _err(path, f"{where}.f_GHz", f"{f_ghz} GHz outside {BAND_MIN_GHZ}..{BAND_MAX_GHZ} GHz")
    spacing = None
    if "tone_spacing_MHz" in d:
        spacing = _number(path, f"{where}.tone_spacing_MHz", d["tone_spacing_MHz"])
        if spacing <= 0:
            raise _err(path, f"{where}.tone_spacing_MHz", "must be positive")
    tol = _number(path, f"{where}.tol", d["tol"]) if "tol" in d else 0.0
    if tol < 0:
        raise _err(path, f"{where}.tol", "must be >= 0")
    for txt in ("reason", "note"):
        if txt in d and not isinstance(d[txt], str):
            raise _err(path, f"{where}.{txt}", "expected text")
    return Row(name=name, brief=d["brief"], limit=limit, unit=unit, kind=kind, band=band,
               f_ghz=f_ghz, tone_spacing_mhz=spacing, reason=d.get("reason"), tol=tol,
               note=d.get("note"))


def _parse_design(path: Path, raw: Any) -> Design:
    d = _mapping(path, "design", raw, DESIGN_FIELDS)
    for req in ("rs_ohm", "vdd", "bounds"):
        if req not in d:
            raise _err(path, f"design.{req}", "missing field")
    rs = _number(path, "design.rs_ohm", d["rs_ohm"])
    vdd = _number(path, "design.vdd", d["vdd"])
    if rs <= 0:
        raise _err(path, "design.rs_ohm", "must be positive")
    if vdd <= 0:
        raise _err(path, "design.vdd", "must be positive")
    braw = d["bounds"]
    if not isinstance(braw, dict) or not braw:
        raise _err(path, "design.bounds", "expected a non-empty mapping name: [low, high]")
    bounds: dict[str, tuple[float, float]] = {}
    for var, pair in braw.items():
        where = f"design.bounds.{var}"
        lo, hi = _pair(path, where, pair)
        if lo > hi:
            raise _err(path, where, f"low {lo} > high {hi}")
        bounds[str(var)] = (lo, hi)
    return Design(rs_ohm=rs, vdd=vdd, bounds=bounds, name=str(d.get("name", "")))


def _parse_checks(path: Path, raw: Any, block: str) -> dict[str, Any]:
    """Validate a ``checks`` section against :data:`BLOCK_CHECKS` of *block*."""
    # a block not listed is held to the LNA's fields, as its rows are (BLOCK_ROWS)
    schema = BLOCK_CHECKS.get(block, BLOCK_CHECKS["lna_nc"])
    if raw is None:
        raise _err(path, "checks", f"missing section (fields: {', '.join(schema)})")
    d = _mapping(path, "checks", raw, set(schema))
    out: dict[str, Any] = {}
    for name, kind in schema.items():
        where = f"checks.{name}"
        if name not in d:
            raise _err(path, where, "missing field")
        v = d[name]
        if kind in ("number", "positive", "fraction"):
            x = _number(path, where, v)
            if kind == "positive" and x <= 0:
                raise _err(path, where, "must be positive")
            if kind == "fraction" and not 0 < x <= 1:
                raise _err(path, where, "must be in (0, 1]")
            out[name] = x
        elif kind == "code":
            if isinstance(v, bool) or not isinstance(v, int) or not 0 <= v <= 7:
                raise _err(path, where, f"expected a trim code 0..7, got {v!r}")
            out[name] = v
        elif kind.startswith("margins:"):
            keys = set(kind.split(":", 1)[1].split(","))
            m = _mapping(path, where, v, keys)
            if not m:
                raise _err(path, where, "expected a non-empty mapping row: margin")
            out[name] = {}
            for k, x in m.items():
                x = _number(path, f"{where}.{k}", x)
                if x <= 0:
                    raise _err(path, f"{where}.{k}", "must be positive")
                out[name][str(k)] = x
        elif kind == "pairs":
            if not isinstance(v, list) or not v:
                raise _err(path, where, "expected a list of 'A:B' or 'A:B:Np'")
            for k, p in enumerate(v):
                parts = str(p).split(":")
                ok = isinstance(p, str) and len(parts) in (2, 3) and all(parts[:2])
                if ok and len(parts) == 3:
                    try:
                        ok = parts[2].endswith("p") and float(parts[2][:-1]) > 0
                    except ValueError:
                        ok = False
                if not ok:
                    raise _err(path, f"{where}[{k}]", f"expected 'A:B' or 'A:B:Np', got {p!r}")
            out[name] = [str(p) for p in v]
        elif kind == "corner_pairs":
            if not isinstance(v, list) or not v or not all(
                    isinstance(x, str) and re.fullmatch(r"[A-Za-z_]\w*@-?\d+(\.\d+)?", x) for x in v):
                raise _err(path, where, f"expected a list of 'corner@temperature', got {v!r}")
            out[name] = [str(x) for x in v]
        elif kind == "tols":
            if not isinstance(v, dict) or not v:
                raise _err(path, where, "expected a mapping figure: [tolerance, unit]")
            out[name] = {}
            for k, t in v.items():
                if not isinstance(t, list) or len(t) != 2 or not isinstance(t[1], str):
                    raise _err(path, f"{where}.{k}", f"expected [tolerance, unit], got {t!r}")
                x = _number(path, f"{where}.{k}", t[0])
                if x < 0:
                    raise _err(path, f"{where}.{k}", "must be >= 0")
                out[name][str(k)] = (x, t[1])
    return out


def side_section(path: Path, raw: dict, key: str) -> tuple[Any, Path]:
    """Section *key* of a spec or corners file: from the file itself (*raw*) or from the block's
    ``checks.yaml`` beside it; both holding it is an error. Returns (section or None, its file)."""
    side = Path(path).parent / CHECKS_FILE
    own = raw.get(key) if isinstance(raw, dict) else None
    if not side.exists():
        return own, Path(path)
    try:
        sraw = yaml.safe_load(side.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise SpecError(f"{side}: cannot read: {e}") from None
    if not isinstance(sraw, dict):
        raise SpecError(f"{side}: expected a mapping with 'checks' and 'sets'")
    unknown = sorted(str(k) for k in sraw if k not in ("checks", "sets"))
    if unknown:
        raise SpecError(f"{side}: {unknown[0]}: unknown section (allowed: checks, sets)")
    if key in sraw and own is not None:
        raise SpecError(f"{path}: {key}: also in {side}; one place holds it")
    return (sraw[key], side) if key in sraw else (own, Path(path))


def load_spec(path: str | Path) -> Spec:
    """Load and validate a spec YAML file (or a design directory holding ``spec.yaml``)."""
    p = Path(path)
    if p.is_dir():
        p = p / "spec.yaml"
    try:
        text = p.read_text()
    except OSError as e:
        raise SpecError(f"{p}: cannot read: {e.strerror}") from None
    try:
        raw = yaml.safe_load(text)
    except yaml.MarkedYAMLError as e:
        mark = e.problem_mark or e.context_mark
        loc = f"line {mark.line + 1}, column {mark.column + 1}" if mark else "unknown line"
        raise SpecError(f"{p}: malformed YAML at {loc}: {e.problem or e}") from None
    except yaml.YAMLError as e:
        raise SpecError(f"{p}: malformed YAML: {e}") from None
    top = _mapping(p, "", raw, TOP_FIELDS)
    for req in ("design", "rows"):
        if req not in top:
            raise _err(p, req, "missing block")
    design = _parse_design(p, top["design"])
    rows_raw = top["rows"]
    if not isinstance(rows_raw, dict):
        raise _err(p, "rows", "expected a mapping of row name -> row")
    units = BLOCK_ROWS.get(design.name, ROW_UNITS)
    unknown = [str(k) for k in rows_raw if k not in units]
    if unknown:
        raise _err(p, f"rows.{unknown[0]}", f"unknown row (rows: {', '.join(units)})")
    missing = [k for k in units if k not in rows_raw]
    if missing:
        raise _err(p, f"rows.{missing[0]}", "missing row (every row stays for ever)")
    rows = {name: _parse_row(p, name, rows_raw[name], units) for name in units}
    craw, cpath = side_section(p, top, "checks")
    checks = _parse_checks(cpath, craw, design.name)
    return Spec(path=p, design=design, rows=rows, checks=checks, checks_path=cpath)
