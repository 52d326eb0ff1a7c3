"""No limit is written in code (issue 38): every limit, corner set, temperature and rating the
modules and the Makefiles use is read from the block's spec.yaml / corners.yaml (mixer_iq: its
checks.yaml) and arquel/kit_ratings.yaml. This file holds what the code uses against those files:
changing one number in code (a 15.0 written for the S21 limit, made 14.9) makes it fail, and a
scan of arquel/, layout/ and mk/ for a spec limit written as a literal in a comparison or a
Makefile assignment fails with file:line."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest
import yaml

from arquel import check as C
from arquel import measure as M
from arquel import mixer as X
from arquel import mixer_ci as XC
from arquel import mixernf as NF
from arquel import optimize as O
from arquel import size as Z
from arquel import switch as S
from arquel import trim as T
from arquel.corners import load_corners
from arquel.losses import load_plan
from arquel.spec import load_spec

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("lna_nc", "bypass_sw", "mixer_iq")
LNA = load_spec(ROOT / "designs" / "lna_nc")
SW = load_spec(ROOT / "designs" / "bypass_sw")
MIX = load_spec(ROOT / "designs" / "mixer_iq")


# ---------------------------------------------------------------- what the modules use
def test_module_values_are_the_spec_files():
    """The values the modules hold at import are the spec files' (each a read, none a copy)."""
    ck = LNA.limit
    assert C.NOMINAL_CODE == ck("trim_nominal_code") == S.LNA_CODE == X.LNA_CODE
    assert load_plan(ROOT / "designs" / "lna_nc")["code"] == ck("trim_nominal_code")  # postlayout.yaml
    assert T.GAIN_TOL_DB == ck("trim_gain_tol_dB")
    assert NF.NF_LIMIT_DB == MIX.limit("nf_method_dB") and NF.STAT_LIMIT_SIGMA == MIX.limit("nf_method_sigma")
    assert XC.TOL == MIX.limit("ci_form_tol")
    assert O.bw_min_ghz(LNA) == LNA.rows["s21"].band[1]
    # the kit's ratings: one file
    kit = yaml.safe_load(M.RATINGS_FILE.read_text())
    q = kit["hbt"]["npn13G2"]
    assert M.V_PAIR_MAX == q["pair_v"] and M.VBE_BOX == tuple(q["vbe_box_v"]) and M.VCE_BOX == tuple(q["vce_box_v"])
    assert M.IC_MAX_PER_NX == q["ic_max_per_nx_a"] and M.IC_OFF == q["ic_off_a"]
    assert all(v == q["pair_v"] for v in M.KIT_RATINGS["npn13G2"].values())
    for model, d in kit["mos"].items():
        r = M.KIT_RATINGS[model]
        assert r[("g", "s")] == r[("g", "d")] == r[("g", "b")] == d["oxide_v"]
        assert r[("d", "s")] == d["bvdss_v"] and r[("d", "b")] == r[("s", "b")] == d["junction_v"]
    assert "SG13G2 Process Specification Rev. 1.2" in kit["document"]


def _rec(spec, shift: float) -> dict:
    """A selection record at each row's limit plus its select margin plus *shift* (row units,
    positive inside)."""
    m = spec.limit("select_margin")
    out = {}
    for row, field in O.SELECT_FIELDS.items():
        r = spec.rows[row]
        sign = 1.0 if r.kind == "min" else -1.0
        out[field] = r.limit + sign * (m.get(row, 0.0) + shift)
    return out


def test_derived_values_follow_the_spec():
    """Where a module computes with a limit, the result moves with the spec: the optimiser's
    selection at the limit plus its margin (just inside passes, just outside fails, row by row),
    the size search's normalised margins, the datasheet's post-layout margins."""
    assert O.has_margin(_rec(LNA, 1e-6), LNA)
    for row, field in O.SELECT_FIELDS.items():
        rec = _rec(LNA, 1e-6)
        r = LNA.rows[row]
        rec[field] -= (2e-6 if r.kind == "min" else -2e-6)
        assert not O.has_margin(rec, LNA), row
    tgt = LNA.limit("search_margin")
    rec = {"s21_db": LNA.rows["s21"].limit + tgt["s21"], "nf_db": LNA.rows["nf"].limit - tgt["nf"],
           "s11_db": LNA.rows["s11"].limit - tgt["s11"], "s22_db": LNA.rows["s22"].limit - tgt["s22"],
           "current_ma": LNA.rows["supply_current"].limit - tgt["supply_current"],
           "mu_min": LNA.rows["stability"].limit + tgt["stability"],
           "pairs": {"slow@85C": {"trim_err_db": LNA.limit("trim_gain_tol_dB") - tgt["trim_err"]}}}
    m = Z.margins(rec, LNA)
    for k in ("s21", "nf", "s11", "s22", "supply_current", "stability", "trim_err"):
        assert m[k] == pytest.approx(1.0), k
    from arquel.datasheet import pair_table
    rows = [{"row": "s21", "corner": "typ", "measured": 15.4, "margin": 0.4, "ok": True}]
    text = "\n".join(pair_table(LNA, {"rows": rows, "corners": [{"corner": "typ", "code": 3}]}))
    assert f"BELOW {LNA.limit('postlayout_margin')['s21']:g}" in text


def test_mode_time_bench_watches_past_the_limit():
    """The switch's mode-change bench watches each edge for at least the row's limit (else the
    row could not fail)."""
    import inspect
    src = inspect.getsource(S.mode_change)
    assert 'spec.rows["mode_time"].limit' in src and 'spec.limit("mode_time_settle_dB")' in src


def test_stability_sweep_is_the_rows_band():
    """The benches' stability sweep spans the stability row's band (no range of its own)."""
    for b in ("smallsig", "sw_lna", "sw_smallsig"):
        text = (ROOT / "benches" / f"{b}.cir.j2").read_text()
        assert "{{ stab_lo }} {{ stab_hi }}" in text and "5e10" not in text, b


# ---------------------------------------------------------------- what the Makefiles pass
MK_VALUES = {
    "LNA_AREA_MM2": lambda: LNA.rows["area"].limit,
    "SW_AREA_MM2": lambda: SW.rows["area"].limit,
    "MX_AREA_MM2": lambda: MIX.rows["area"].limit,
    "GUARD_GAP_UM": lambda: LNA.limit("guard_gap_um"),
    "CENTROID_UM": lambda: LNA.limit("centroid_um"),
    "CENTROID_GRID": lambda: LNA.limit("centroid_grid_um"),
    "CENTROID_GROUPS": lambda: ",".join(LNA.limit("centroid_pairs")),
    "PEX_CORNERS": lambda: ",".join(load_corners(ROOT / "designs/lna_nc/corners.yaml").named_set("signoff")),
    "PEX_TEMPS": lambda: [float(t) for t in load_corners(ROOT / "designs/lna_nc/corners.yaml").temperatures],
    "LNA_CI_CORNERS": lambda: ",".join(load_corners(ROOT / "designs/lna_nc/corners.yaml").named_set("ci")),
    "SW_CORNERS": lambda: ",".join(load_corners(ROOT / "designs/bypass_sw/corners.yaml").named_set("signoff")),
    "SW_TEMPS": lambda: [float(t) for t in load_corners(ROOT / "designs/bypass_sw/corners.yaml").temperatures],
    "MX_CORNERS": lambda: ",".join(load_corners(ROOT / "designs/mixer_iq/corners.yaml").named_set("signoff")),
}


def test_makefiles_pass_the_spec_files_values():
    """Each limit, corner list and temperature list the Makefiles pass, as a recipe sees it
    (make expands the variable, the shell runs its read of the spec), equals the spec files'."""
    ev = " ".join(f"show-{k}" for k in MK_VALUES)
    r = subprocess.run(["make", "--no-print-directory", "--eval", 'show-%: ; @echo "$*=$($*)"', *ev.split()],
                       cwd=ROOT, capture_output=True, text=True)
    assert r.returncode == 0, r.stdout + r.stderr
    got = dict(ln.split("=", 1) for ln in r.stdout.splitlines() if "=" in ln)
    for k, want in MK_VALUES.items():
        w = want()
        v = got.get(k, "")
        if isinstance(w, float):
            assert v and float(v) == w, (k, v, w)
        elif isinstance(w, list):
            assert [float(t) for t in v.split(",")] == w, (k, v, w)
        else:
            assert v == w, (k, v, w)


# ---------------------------------------------------------------- the scan for literals
def _limits() -> set[float]:
    """Every number the spec files and the ratings file hold as a limit."""
    vals: set[float] = set()

    def walk(v) -> None:
        if isinstance(v, bool):
            return
        if isinstance(v, (int, float)):
            vals.add(float(v))
        elif isinstance(v, dict):
            for x in v.values():
                walk(x)
        elif isinstance(v, (list, tuple)):
            for x in v:
                walk(x)
    for spec in (LNA, SW, MIX):
        vals |= {r.limit for r in spec.rows.values() if r.kind != "report"}
        walk(spec.checks)
    walk(yaml.safe_load(M.RATINGS_FILE.read_text()))
    return vals


#: a float literal (or a negative number) right beside a comparison, or added to / taken from a
#: value right beside one: ``x >= 15.0``, ``r["nf_db"] <= 3.5 - m``, ``-10.0 >= y``
_CMP_LIT = re.compile(r"(?:<=|>=|==|!=|<|>)\s*\(?\s*(-?\d+\.\d*|-\d+)\b|(-?\d+\.\d*|-\d+)\s*[-+]?\s*[\w\[\]\"'.]*\s*(?:<=|>=|<|>)")
#: generators hold the kit's geometry (grid, design rules), not a spec limit
_SKIP = {"gen_lna.py", "gen_mixer.py", "gen_switch.py", "ccorder.py", "render_png.py"}


def _code_lines(path: Path):
    """(line number, code) of a Python file outside docstrings and comments."""
    in_doc = None
    for n, line in enumerate(path.read_text().splitlines(), 1):
        s = line.strip()
        if in_doc:
            if in_doc in s:
                in_doc = None
            continue
        for q in ('"""', "'''"):
            if s.startswith(q) or (s.startswith(("r" + q, "f" + q))) or re.match(r"^\w+\s*=\s*" + q, s):
                if s.count(q) == 1:
                    in_doc = q
                break
        else:
            code = line.split("#")[0]
            # strings (messages, help texts) are not comparisons
            code = re.sub(r"f?\"[^\"]*\"|f?'[^']*'", "''", code)
            yield n, code


def literal_hits(roots=("arquel", "layout"), mk=("mk",)) -> list[str]:
    """file:line: value of every spec limit written as a literal in code or a Makefile."""
    vals = {v for v in _limits() if v not in (0.0, 1.0)}  # 0 and 1 are counts and identities too
    hits = []
    for d in roots:
        for f in sorted((ROOT / d).glob("*.py")):
            if f.name in _SKIP:
                continue
            for n, code in _code_lines(f):
                for m in _CMP_LIT.finditer(code):
                    lit = m.group(1) or m.group(2)
                    if float(lit) in vals:
                        hits.append(f"{f.relative_to(ROOT)}:{n}: {lit}: {code.strip()}")
    for f in sorted([ROOT / "Makefile"] + [p for d in mk for p in (ROOT / d).glob("*.mk")]):
        for n, line in enumerate(f.read_text().splitlines(), 1):
            code = line.split("#")[0]
            for m in re.finditer(r"(?:\?=|:=|=|-rd \w+=)\s*['\"]?(-?\d+\.\d+|-?\d+)['\"]?\s*$|-rd \w+=(-?\d+\.\d+)", code):
                lit = m.group(1) or m.group(2)
                if "." in lit and float(lit) in vals:
                    hits.append(f"{f.relative_to(ROOT)}:{n}: {lit}: {code.strip()}")
            if re.search(r"(?:--corners|--temps|CORNERS\s*\?=|TEMPS\s*\?=)\s*['\"]?(typ|slow|fast|\d+,)", code):
                hits.append(f"{f.relative_to(ROOT)}:{n}: corner/temperature list: {code.strip()}")
    return hits


def test_no_spec_limit_is_written_in_code_or_makefiles():
    hits = literal_hits()
    assert not hits, "limits written in code (read them from the spec files):\n" + "\n".join(hits)


def test_the_scan_catches_a_planted_literal(tmp_path, monkeypatch):
    """The scan itself: a copy of arquel/ with the S21 limit written back into optimize.py's
    selection (15.0) and a copy of mk/ with the area limit written back are both found."""
    import shutil
    for d in ("arquel", "layout", "mk"):
        shutil.copytree(ROOT / d, tmp_path / d)
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    p = tmp_path / "arquel" / "optimize.py"
    p.write_text(p.read_text() + "\n\ndef planted(r):\n    return r['s21_db'] >= 15.0 + 1.5\n")
    m = tmp_path / "mk" / "layout.mk"
    m.write_text(m.read_text() + "\nPLANTED_AREA_MM2 ?= 0.04\n")
    monkeypatch.setattr(__import__(__name__), "ROOT", tmp_path)
    hits = literal_hits()
    assert any("optimize.py" in h and "15.0" in h for h in hits), hits
    assert any("layout.mk" in h and "0.04" in h for h in hits), hits


def test_corner_defaults_come_from_corners_yaml():
    """No command's corner or temperature default is a list written in code."""
    import argparse

    from arquel import stabnote, trim
    for mod in (C, trim, stabnote):
        p = argparse.ArgumentParser()
        mod.add_args(p)
        a = p.parse_args(["designs/lna_nc"] + (["--keys", "rs_w"] if mod is stabnote and "--keys" in p.format_help() else []))
        assert a.corners is None and getattr(a, "temps", None) is None, mod.__name__
    assert Z.qual_default(ROOT / "designs" / "lna_nc") == (
        ",".join(load_corners(ROOT / "designs/lna_nc/corners.yaml").named_set("ci")),
        ",".join(f"{t:g}" for t in load_corners(ROOT / "designs/lna_nc/corners.yaml").temperatures))
