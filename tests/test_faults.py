"""Planted faults (issue 41): patches under faults/ applied to scratch copies, no fault switch left in
the product, and the runner's verdicts: a crash, a missing tool, a missing or cut report is never a
catch (`make faults` runs every fault; these tests hold its machinery)."""
from __future__ import annotations

import re
import subprocess
from pathlib import Path

import pytest

from conftest import in_copy, planted
from faults import run_faults as R
from faults import scratch as S

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "faults"
#: where the product lives: none of it may carry a fault switch
SEARCHED = ("arquel", "layout", "pex", "benches", "mk", "Makefile")
#: the switches the product carried before issue 41, and the words that mark one
SWITCH = re.compile(r"(?<![a-z_])fault\s*=|[\"']fault[\"']|_FAULT\b|perturb|planted|FAULT_OVERLAP|narrow_e|no_cap|grouped=|overlap=|"
                    r"\b(floatgate|loswap|noguard|ringgap|rfshort|nocentroid|nopcentroid|narrowe|nostabcap)\b|"
                    r"src_scale|missized|tail=False|ARQUEL_UNMET|ws_qp|\bpd=0", re.I)


def switch_hits(root: Path) -> list[str]:
    """``path:line: text`` of every line under *root*'s product folders matching :data:`SWITCH`."""
    hits = []
    for top in SEARCHED:
        p = root / top
        files = [p] if p.is_file() else sorted(f for f in p.rglob("*") if f.is_file() and "__pycache__" not in f.parts)
        for f in files:
            try:
                text = f.read_text()
            except UnicodeDecodeError:
                continue  # a binary file (none is expected here) holds no switch a reader would set
            for n, line in enumerate(text.splitlines(), 1):
                if SWITCH.search(line):
                    hits.append(f"{f.relative_to(root)}:{n}: {line.strip()}")
    return hits


def test_product_has_no_fault_switch():
    hits = switch_hits(ROOT)
    assert not hits, "a fault switch in the product (a planted fault is a patch under faults/):\n" + "\n".join(hits)


def test_switch_search_names_file_and_line(tmp_path):
    """The search above can fail: a generator option and a make variable of the old kind, each
    named with its file and line."""
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "gen_x.py").write_text("import os\nfault = g.get('fault')\n")
    (tmp_path / "mk").mkdir()
    (tmp_path / "mk" / "x.mk").write_text("# x\nX_FAULT ?=\n\t$(KL) -rd fault=$(X_FAULT)\n")
    (tmp_path / "Makefile").write_text("all:\n")
    assert switch_hits(tmp_path) == ["layout/gen_x.py:2: fault = g.get('fault')", "mk/x.mk:2: X_FAULT ?=",
                                     "mk/x.mk:3: $(KL) -rd fault=$(X_FAULT)"]


def _patches() -> list[Path]:
    return sorted((ROOT / "faults").glob("*.patch"))


def test_every_patch_has_its_header_applies_and_is_used():
    """Each patch's first lines say what it breaks and what catches it; it applies to this
    checkout (git apply --check); the runner or a test names it (none lies unused)."""
    used = (ROOT / "faults" / "run_faults.py").read_text() + "".join(p.read_text() for p in (ROOT / "tests").glob("*.py"))
    assert len(_patches()) >= 20
    for p in _patches():
        h = S.header(p)
        assert h["bug"] and h["caught_by"], p.name
        r = subprocess.run(["git", "apply", "--check", str(p)], cwd=ROOT, capture_output=True, text=True)
        assert r.returncode == 0, f"{p.name} does not apply: {r.stderr}"
        assert f'"{p.name}"' in used, f"{p.name}: no runner row and no test applies it"


def test_fault_list_is_fixed_and_covers_every_block():
    """The brief's faults, each held to its own check and item; every block has its faults; the list
    is a constant (no fault picked by chance, date or commit)."""
    rows = {(f.name, f.check.key): f for g in R.FAULTS for f in g}
    assert rows[("Q2 multiplicity halved", "spec-lna")].item == "nf"
    assert rows[("RF shorted in layout", "lvs-lna")].item == "lvs"
    assert rows[("RF shorted in layout", "pex-lna")].item == "s11"
    assert rows[("HBT spacing cut", "drc-lna")].item == "Act.b"
    assert rows[("guard ring deleted", "guard-lna")].item == rows[("guard ring broken", "guard-lna")].item == "Q1,Q2"
    blocks = {p.split("_")[0] for f in rows.values() for p in f.patches}
    assert {"lna", "sw", "mx"} <= blocks
    assert sum(f.planted_error for f in rows.values()) == 2
    src = (ROOT / "faults" / "run_faults.py").read_text()
    assert not re.search(r"^\s*(import|from)\s+(random|datetime)\b", src, re.M)


def test_a_patch_that_no_longer_applies_fails_by_name(tmp_path):
    bad = tmp_path / "stale.patch"
    bad.write_text("Deliberate test bug: a context that is not in the file.\nCaught by: nothing: it never applies.\n\n"
                   "diff --git a/layout/ccorder.py b/layout/ccorder.py\n--- a/layout/ccorder.py\n+++ b/layout/ccorder.py\n"
                   "@@ -1,2 +1,2 @@\n-no such line\n+another line\n no such context\n")
    with pytest.raises(S.FaultError, match="stale.patch"):
        S.planted("stale", (bad,), tmp_path / "work")
    fault = R.Fault("stale", (str(bad),), R.GUARD, "Q1,Q2", "never")
    rep = R.Runner(tmp_path / "work").faulty_report(fault)
    assert not rep.ok and "stale.patch" in rep.error
    assert R.judge(fault, rep, R.Report({"verdict": "PASS"}))[0] is False


def test_patch_header_is_required(tmp_path):
    p = tmp_path / "nohead.patch"
    p.write_text("diff --git a/x b/x\n")
    with pytest.raises(S.FaultError, match="Deliberate test bug"):
        S.header(p)


def test_cut_and_missing_reports_are_not_caught():
    """A DRC report cut short (the first 4 KB of a real one) and an LVS log cut before its verdict
    give no verdict, so the fault is not caught whatever the clean copy says; so does a report
    that is not there."""
    drc = R.drc_markers(CASES / "truncated_full_lyrdb.txt")
    assert not drc.ok and "does not parse" in drc.error
    lvs = R.lvs_verdict(CASES / "truncated_run_lvs.txt")
    assert not lvs.ok and "without a verdict" in lvs.error
    assert not R.drc_markers(None).ok and not R.lvs_verdict(CASES / "nokit.log").ok
    spacing = next(f for g in R.FAULTS for f in g if f.check.key == "drc-lna" and not f.planted_error)
    rfshort = next(f for g in R.FAULTS for f in g if f.check.key == "lvs-lna")
    assert R.judge(spacing, drc, R.Report({}))[0] is False
    assert R.judge(rfshort, lvs, R.Report({"lvs": "match", "gate": "pass"}))[0] is False
    # the same checks with their verdicts: caught only with the expected failure and a clean pass
    assert R.judge(spacing, R.Report({"Act.b": "2"}), R.Report({}))[0] is True
    assert R.judge(spacing, R.Report({"pSD.b": "2"}), R.Report({}))[0] is False      # another rule
    assert R.judge(spacing, R.Report({"Act.b": "2"}), R.Report({"Act.b": "1"}))[0] is False  # clean fails too
    clean_lvs = R.Report({"lvs": "match", "gate": "pass"})
    assert R.judge(rfshort, R.Report({"lvs": "mismatch", "gate": "fail"}), clean_lvs)[0] is True
    assert R.judge(rfshort, R.Report({"lvs": "mismatch"}), R.Report({"lvs": "match", "gate": "fail"}))[0] is False
    # a port swap: the deck matches by name, the gate names the order; a mismatch is not that failure
    swap = next(f for g in R.FAULTS for f in g if f.item == "port order")
    assert R.judge(swap, R.Report({"lvs": "match", "gate": "port order"}), clean_lvs)[0] is True
    assert R.judge(swap, R.Report({"lvs": "mismatch", "gate": "fail"}), clean_lvs)[0] is False
    assert R.judge(swap, R.Report({"lvs": "match", "gate": "none"}), clean_lvs)[0] is False


def test_verdict_parsers():
    """The tables and report lines the runner reads, each with its verdict; without the line that
    closes a report (its table header, its verdict line) there is no verdict."""
    table = ("row               starting figure                 limit corner     measured   margin  pass\n"
             "nf                <= 3.5 dB                       3.5 dB typ           1.735   +1.765  PASS\n"
             "nf                <= 3.5 dB                       3.5 dB slow          3.900   -0.400  FAIL\n"
             "s11               <= -10 dB                       -10 dB typ         -17.258   +7.258  PASS\n"
             "ratings           0 pairs                    0 violationstyp           1.000   -1.000  FAIL (waiting: UNMET.md)\n")
    assert R.spec_rows(table).items == {"nf": "FAIL", "s11": "PASS", "ratings": "FAIL (waiting)"}
    assert not R.spec_rows(table.split("\n", 1)[1]).ok
    md = ("| row | brief | limit | typ | worst | pass |\n| --- | --- | --- | --- | --- | --- |\n"
          "| il | <= 1.5 dB | 1.5 dB | 2.1 | 2.1 (typ) | FAIL |\n| iq_gain | x | 0.2 dB |  | 0.03 (MC 10) | pass |\n")
    assert R.md_rows(md).items == {"il": "FAIL", "iq_gain": "PASS"}
    guard = ("guard_check g.gds\n  Q2A_0: ring 1 x 1 um at (0,0) on vss, ok\n"
             "  FAIL Q1_0: no closed contacted p+ (Activ+pSD+Cont) ring around it\nguard_check: FAIL (1 problem(s))\n")
    rep = R.guard_verdict(guard)
    assert rep.items["verdict"] == "FAIL" and rep.items["Q2A_0"] == "ok" and rep.items["Q1_0"].startswith("FAIL no closed")
    assert not R.GUARD.failed(rep, "Q1,Q2") and R.GUARD.failed(rep, "Q1")
    assert not R.guard_verdict(guard.rsplit("guard_check:", 1)[0]).ok
    assert R.lvs_gate("LVS: Congratulations! Netlists match. Interface: 8 pins in order, each labelled once. (log x)\n") == "pass"
    assert R.lvs_gate("LVS: FAIL (lna_nc; log x)\n  schematic port order ['out', 'in'] is not the interface's ['in', 'out'] (c)\n") \
        == "port order"
    assert R.lvs_gate("LVS: FAIL (lna_nc; log x)\n  netlists do not match (kit deck; log x)\n") == "fail"
    assert R.lvs_gate("make: *** [lvs] Error 1\n") == "none"
    cen = ("centroid_check g.gds (limit 0.50 um)\n  Q1* vs Q2*: 4 vs 4 units, centroids (1, 2) / (1, 2) um, offset dx 0.000 "
           "dy 0.000 um (limit 0.50): ok\n  P1* vs P2*: 3 vs 7 units, centroids (1, 2) / (9, 2) um, offset dx -8.400 dy "
           "0.000 um (limit 0.50): FAIL\ncentroid_check: FAIL\n")
    assert R.centroid_verdict(cen).items == {"verdict": "FAIL", "Q1* vs Q2*": "ok", "P1* vs P2*": "FAIL (offset dx -8.400 um)"}


@pytest.mark.usefixtures("layout_tools")
def test_crashed_check_and_missing_tool_are_not_caught(tmp_path):
    """faults/guard_check_crash.patch with the deleted guard ring: the guard check exits non-zero
    (what used to count as caught) with no verdict: not caught. The same copy with no KLayout
    (KLAYOUT names a binary that is not there) is not caught either."""
    tree = planted("test_faults_crash", "lna_noguard.patch", "guard_check_crash.patch")
    fault = next(f for g in R.FAULTS for f in g if f.name == "planted error: guard check crashes")
    rep = R.GUARD.run(tree, tmp_path)
    assert not rep.ok, rep.items
    assert "(exit 0)" not in rep.log.read_text()          # the crash is a non-zero exit
    assert "guard_check crashed before its verdict" in rep.log.read_text()
    assert R.judge(fault, rep, R.Report({"verdict": "PASS"}))[0] is False
    r = in_copy(tree, ["make", "--no-print-directory", "guardcheck", "KLAYOUT=/nonexistent/nokit-klayout"])
    assert r.returncode != 0
    assert not R.guard_verdict(r.stdout).ok
