"""`arquel check`: the sized LNA meets every frozen row at typ and the extreme corners (short
benches, CI form) plus a fixed-seed mismatch run; planted faults make it exit 2."""
from __future__ import annotations

import json
import re
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import in_copy, planted

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "lna_nc"


def arquel(*args: str, cwd: Path = ROOT) -> subprocess.CompletedProcess:
    return subprocess.run([sys.executable, "-m", "arquel.cli", *args], cwd=cwd,
                          capture_output=True, text=True)


def _fault(tmp_path: Path, name: str, edit) -> Path:
    text = (DESIGN / "lna_nc.spice").read_text()
    bad = edit(text)
    assert bad != text, f"fault {name} did not change the netlist"
    p = tmp_path / f"{name}.spice"
    p.write_text(bad)
    return p


def test_check_ci_corners_and_mc(tmp_path, lna_area):
    """The CI gate: every row at typ, slow and fast plus 20 MC samples; exit 0."""
    js = tmp_path / "check.json"
    r = arquel("check", str(DESIGN), "--corners", "typ,slow,fast", "--short", "--mc", "20", "--area", str(lna_area),
               "--seed", "1", "--json", str(js), "--build", str(tmp_path / "b"))
    print(r.stdout, r.stderr)
    assert r.returncode == 0, r.stdout + r.stderr
    data = json.loads(js.read_text())
    rows = {(x["row"], x["corner"]) for x in data["rows"]}
    for row in ("supply_current", "s21", "nf", "s11", "s22", "iip3", "p1db_in", "supply_rejection"):
        for c in ("typ", "slow", "fast"):
            assert (row, c) in rows
    # every printed row shows the starting figure beside the specification's limit
    assert ">= 15 dB over 0.2-4 GHz" in r.stdout and "<= 3.5 dB over 0.5-4 GHz" in r.stdout
    assert data["mc"]["n"] == 20 and data["mc"]["yield"] == 1.0
    assert not data["violations"]


@pytest.mark.parametrize("name,edit,row", [
    # halving RF (l 2.5u -> 1.25u): gain falls below 15 dB
    ("rf_halved", lambda t: re.sub(r"(XRF x in vss rppd w=\S+ l=)(\d+(?:\.\d+)?)u",
                                   lambda m: f"{m.group(1)}{float(m.group(2)) / 2:g}u", t), "s21"),
    # deleting the cancelling device Q2B: cancellation and gain break
    ("q2b_deleted", lambda t: re.sub(r"^XQ2B\S* .*\n", "", t, flags=re.M), None),
    # Q2 multiplicity halved (planted fault 1 of the brief): NF crosses its limit
    ("q2_halved", lambda t: re.sub(r"^(XQ2[AB]\S* .*Nx=)(\d+)", lambda m: f"{m.group(1)}{int(m.group(2)) // 2}",
                                   t, flags=re.M), "nf"),
])
def test_planted_netlist_faults_exit_2(tmp_path, name, edit, row):
    bad = _fault(tmp_path, name, edit)
    # held at the CI corners, each at its calibrated trim code
    r = arquel("check", str(DESIGN), "--corners", "typ,slow,fast", "--short", "--small-only",
               "--netlist", str(bad), "--build", str(tmp_path / "b"))
    assert r.returncode == 2, r.stdout + r.stderr
    if row:
        assert re.search(rf"^{row}\s.*FAIL$", r.stdout, re.M), r.stdout


def test_unknown_corner_is_an_error_naming_the_file(tmp_path):
    r = arquel("check", str(DESIGN), "--corners", "typ,nonesuch", "--short", "--build", str(tmp_path))
    assert r.returncode == 1
    assert "corners.yaml" in r.stderr and "nonesuch" in r.stderr


def test_bad_trim_code_is_an_error(tmp_path):
    r = arquel("check", str(DESIGN), "--corners", "typ", "--code", "9", "--build", str(tmp_path))
    assert r.returncode == 1 and "0..7" in r.stderr


def test_results_live_under_the_design_name(tmp_path):
    """Each design's results go to build/<design>/: a second design never writes lna_nc's."""
    from arquel.runner import build_dir
    other = tmp_path / "lna_copy"
    assert build_dir(DESIGN).name == "lna_nc"
    assert build_dir(other).name == "lna_copy"
    assert build_dir(DESIGN) != build_dir(other)


def test_interrupted_run_keeps_the_previous_result(tmp_path):
    """Ctrl-C half-way: the previous JSON stays whole, and the run says what did not finish."""
    import os
    import signal
    js = tmp_path / "check.json"
    js.write_text('{"previous": true}')
    p = subprocess.Popen([sys.executable, "-m", "arquel.cli", "check", str(DESIGN), "--corners",
                          "typ,slow,fast,sf,fs", "--short", "--jobs", "1", "--json", str(js),
                          "--build", str(tmp_path / "b")], cwd=ROOT, stdout=subprocess.PIPE,
                         stderr=subprocess.PIPE, text=True,
                         # a shell's background job starts with SIGINT ignored, and Python keeps
                         # it ignored: give the child the default so it sees the Ctrl-C
                         preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    # wait for the event itself, the first job's progress line (no clock), then interrupt
    seen = []
    for line in p.stderr:
        seen.append(line)
        if re.match(r"\[check\] 1/\d+ .* done", line):
            break
    assert seen and "done" in seen[-1], "".join(seen)  # the run ended before any job finished
    os.kill(p.pid, signal.SIGINT)
    out, err = p.communicate()
    err = "".join(seen) + err
    assert p.returncode == 130, out + err
    assert "interrupted" in err and "not finished" in err, err
    assert json.loads(js.read_text()) == {"previous": True}


def test_stability_row_fails_without_the_stabiliser(tmp_path, lna_area):
    """The stability row is measured (mu over 10 MHz-50 GHz). The planted fault, the design
    without the input stabiliser (rs_w/cs_w), dips below 1 and fails the run (exit 2) when
    UNMET.md does not list the row; the same design with the stabiliser (its committed widths, or
    rs_w 6u / cs_w 12.8u) meets it; the committed design either meets it or, with the project's
    list, waits there."""
    import shutil

    from arquel.netlist import load_sizing, render_netlist

    # a scratch copy of the checkout whose UNMET.md lists nothing: its arquel runs the check
    # without the project's list (the product has no switch for another list)
    empty = planted("test_check_empty_unmet")
    (empty / "UNMET.md").write_text("| block | row | target | measured | why |\n| --- | --- | --- | --- | --- |\n")

    def check(design, tag, unmet=None):
        args = [sys.executable, "-m", "arquel.cli", "check", str(design), "--corners", "typ", "--short",
                "--small-only", "--area", str(lna_area), "--build", str(tmp_path / f"b{tag}"), "--json", str(tmp_path / f"{tag}.json")]
        r = in_copy(unmet, args) if unmet else subprocess.run(args, cwd=ROOT, capture_output=True, text=True)
        mu = [x for x in json.loads((tmp_path / f"{tag}.json").read_text())["rows"] if x["row"] == "stability"][0]
        return r, mu

    text = (DESIGN / "sizing.yaml").read_text()
    keep = [ln for ln in text.splitlines() if not ln.startswith(("rs_w:", "cs_w:"))]
    stab = [ln for ln in text.splitlines() if ln.startswith(("rs_w:", "cs_w:"))] or ["rs_w: 6u", "cs_w: 12.8u"]
    cut = next(i for i, ln in enumerate(keep) if ln.startswith("provenance:"))
    for tag, lines in (("nostab", keep), ("stab", keep[:cut] + stab + keep[cut:])):
        d = tmp_path / tag / "lna_nc"
        shutil.copytree(DESIGN, d)
        (d / "sizing.yaml").write_text("\n".join(lines) + "\n")
    assert "XRS in sn vss" in render_netlist(tmp_path / "stab" / "lna_nc",
                                             load_sizing(tmp_path / "stab" / "lna_nc" / "sizing.yaml"))
    assert "XRS" not in render_netlist(tmp_path / "nostab" / "lna_nc",
                                       load_sizing(tmp_path / "nostab" / "lna_nc" / "sizing.yaml"))
    r, mu = check(tmp_path / "nostab" / "lna_nc", "nostab", empty)
    assert 0.5 < mu["measured"] < 1.0 and mu["ok"] is False
    assert r.returncode == 2, r.stdout + r.stderr
    assert re.search(r"^stability .*FAIL$", r.stdout, re.M)
    r, mu = check(tmp_path / "stab" / "lna_nc", "stab", empty)
    assert 1.0 < mu["measured"] < 1.5 and mu["ok"] is True, mu
    assert r.returncode == 0, r.stdout + r.stderr  # every small-signal row at typ still passes
    assert not re.search(r"^stability .*FAIL", r.stdout, re.M), r.stdout
    r, mu = check(DESIGN, "committed")
    assert r.returncode == 0, r.stdout + r.stderr
    assert mu["ok"] is True or "FAIL (waiting: UNMET.md)" in r.stdout
